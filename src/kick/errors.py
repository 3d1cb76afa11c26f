class KickError(Exception):
    """A bad input or a failed run, named by its file and field."""

    def __init__(self, source, field, message):
        self.source = str(source)
        self.field = field
        self.message = message
        super().__init__(f"{self.source}: {field}: {message}")

    def __reduce__(self):
        # a worker process sends the error back to its parent pickled
        return KickError, (self.source, self.field, self.message)
