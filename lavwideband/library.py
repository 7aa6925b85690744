from .primitives import Cascode, Microstrip, MicrostripFixture, TieRing


def instances():
    """Every cell that the build writes and signoff judges, by cell name."""
    built = [Cascode.default(), Microstrip.default(), TieRing.default(), MicrostripFixture.default()]
    return {instance.name: instance for instance in built}
