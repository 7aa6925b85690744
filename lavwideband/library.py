from .primitives import Cascode, Microstrip, MicrostripFixture, TieRing


def instances():
    """Every cell that the build writes and signoff judges, by cell name: each default, and the ends of the ranges."""
    built = [
        Cascode.default(),
        Cascode.default(name="cascode_nx1", nx=1),
        Cascode.default(name="cascode_nx10", nx=10),
        Cascode.default(name="cascode_small_decap", decap=0.5, damping_resistance=10.0, damping_capacitance=2.0),
        Cascode.default(name="cascode_large_decap", decap=2.0, damping_resistance=40.0, damping_capacitance=0.5),
        Microstrip.default(),
        Microstrip.default(name="microstrip_narrow", width=2.0, length=5.0, ground_width=38.0),
        Microstrip.default(name="microstrip_wide", width=20.0, length=2000.0, ground_width=80.0),
        TieRing.default(),
        TieRing.default(name="tie_ring_small", width=2.0, height=2.0, ring=0.6),
        TieRing.default(name="tie_ring_large", width=500.0, height=500.0, ring=4.0),
        MicrostripFixture.default(),
        MicrostripFixture.default(name="microstrip_fixture_wide", width=20.0, length=5.0, ground_width=80.0,
                                  resistor_width=10.0, resistor_length=20.0),
        MicrostripFixture.default(name="microstrip_fixture_narrow", width=2.0, ground_width=38.0,
                                  resistor_width=0.5, resistor_length=0.5),
        MicrostripFixture.default(name="microstrip_fixture_long", length=2000.0),
    ]
    return {instance.name: instance for instance in built}
