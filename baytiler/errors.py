class BaytilerError(Exception):
    """An input that baytiler refuses, with the field that is wrong."""

    def __init__(self, source, field, message):
        self.source = source
        self.field = field
        super().__init__(f"{source}: {field}: {message}")
