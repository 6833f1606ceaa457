"""Case counter for the project's script tests."""


class Cases:
    """Report each case under one prefix and count the failures."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.failed = 0

    def check(self, name, ok):
        """Report one case and count it if it failed."""
        print("%s: %s %s" % (self.prefix, name, "ok" if ok else "FAILED"))
        self.failed += not ok

    def finish(self):
        """Report the count and return the exit status."""
        print("%s: %d failed" % (self.prefix, self.failed))
        return 1 if self.failed else 0
