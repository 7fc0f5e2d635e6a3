"""splitclock-cellaudit: QA kit for sky130 standard-cell libraries."""
__version__ = "0.1.0"
