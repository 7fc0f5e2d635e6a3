"""One error type for bad input and failed tools: the CLI prints it as one line, exit 2. Inside
`cellaudit signoff` a tool that fails in a cell's step is that step's error instead: the cell fails
and the command exits 1 (docs/spec.md 6.2)."""


class CellAuditError(Exception):
    """A clear, one-line failure naming the file/cell/tool and what is wrong."""
