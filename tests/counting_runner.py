from jorocheck.spice.run import Runner


class CountingRunner(Runner):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.labels: list[str] = []

    def run(self, decks):
        self.labels += [d.name for d in decks]
        return super().run(decks)
