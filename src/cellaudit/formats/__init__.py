"""One reader (and writer) per file format the kit reads."""
