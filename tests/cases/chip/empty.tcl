# Bad chip dict for tests/chip.test: the file holds only comments.
# expect-key: dict
# expect-reason: empty

