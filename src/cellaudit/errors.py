"""One error type for bad input and failed tools: the CLI prints it as one line, exit 2."""


class CellAuditError(Exception):
    """A clear, one-line failure naming the file/cell/tool and what is wrong."""
