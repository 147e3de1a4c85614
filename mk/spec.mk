# Specification table and its checker (filled in by milestone 1).
