from .primitives import (BaseDecap, Connection, BiasReference, Cascode, CascodePair, Damping, Decap, Divider, Microstrip,
                         MicrostripFixture, Termination, TieRing)


def connections():
    """The default cascode's three connections, as the library's connecting cells."""
    drawn = [connection for connection, _ in Cascode.default().connections().values()]
    return drawn + [
        Connection({"length": 0.5, "width": 0.3, "metal": 1, "start": 1, "end": 1}, name="connection_low"),
        Connection({"length": 40.0, "width": 8.0, "metal": 6, "start": 6, "end": 6}, name="connection_high"),
    ]


def instances():
    """Every cell that the build writes and signoff judges, by cell name: each default, and the ends of the ranges."""
    built = [
        Cascode.default(),
        Cascode.default(name="cascode_nx1", nx=1),
        Cascode.default(name="cascode_nx10", nx=10),
        Cascode.default(name="cascode_small_decap", decap=0.5, damping_resistance=10.0, damping_capacitance=2.0),
        Cascode.default(name="cascode_large_decap", decap=2.0, damping_resistance=40.0, damping_capacitance=0.5),
        CascodePair.default(),
        CascodePair.default(name="cascode_pair_nx1", nx=1),
        CascodePair.default(name="cascode_pair_nx10", nx=10),
        BaseDecap.default(),
        BaseDecap.default(name="base_decap_small", capacitance=0.5),
        BaseDecap.default(name="base_decap_large", capacitance=2.0),
        Damping.default(),
        Damping.default(name="damping_low", resistance=10.0, capacitance=0.5),
        Damping.default(name="damping_high", resistance=40.0, capacitance=2.0),
        *connections(),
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
        Decap.default(),
        Decap.default(name="decap_100f", capacitance=0.1),
        Decap.default(name="decap_1p", capacitance=1.0),
        Decap.default(name="decap_5p", capacitance=5.0),
        Decap.default(name="decap_10p", capacitance=10.0),
        Decap.default(name="decap_30p", capacitance=30.0),
        Termination.default(),
        Termination.default(name="termination_out", resistance=50.0, current=35.0),
        Termination.default(name="termination_in", resistance=50.0, current=5.0),
        Termination.default(name="termination_low", resistance=20.0, current=0.0),
        Termination.default(name="termination_high", resistance=200.0, current=40.0),
        Divider.default(),
        Divider.default(name="divider_cda", top_resistance=991.2, bottom_resistance=1808.8),
        Divider.default(name="divider_low", top_resistance=200.0, bottom_resistance=200.0, current=0.1),
        Divider.default(name="divider_high", top_resistance=10000.0, bottom_resistance=10000.0, current=3.0),
        BiasReference.default(),
        BiasReference.default(name="bias_reference_low", ptat_resistance=550.0, vbe_resistance=3400.0,
                              compensation_resistance=50.0),
        BiasReference.default(name="bias_reference_high", ptat_resistance=2200.0, vbe_resistance=13600.0,
                              compensation_resistance=600.0),
    ]
    return {instance.name: instance for instance in built}
