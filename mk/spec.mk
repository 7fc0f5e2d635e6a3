# docs/spec.md: `make spec-check` compares every value the flows hold with the document's (exit 1
# on a difference); `make spec-unmet` rewrites UNMET.md's rows of the requirements not built.
.PHONY: spec-check spec-unmet
spec-check: venv
	$(PY) -m cellaudit.cli spec
spec-unmet: venv
	$(PY) -m cellaudit.cli spec --record-unmet
