"""Verdicts of the spot-checks of each class of finding on the kit libraries (see kit_report.py):
(check, rule[, severity]) -> (real | convention, what the look at the example showed)."""
VERDICTS: dict = {"hd": {}, "hdll": {}}
