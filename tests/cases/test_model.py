"""Model equations on known answers"""

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches import netlist  # noqa: E402
from model import screen  # noqa: E402
from model.bench import BenchError, read_table, sweep_axes, values  # noqa: E402
from model.pulser import EDGES, NS, Edge, Load, ModelError, Parameters, Switch, charge_sharing, levels, reference  # noqa: E402

VDD = 4.5
# A transducer whose motional arm draws next to nothing
NO_ARM = Load(l_motional=1e6)


def resistor(ohms, drain, threshold=1.0):
    """A switch as a plain resistor that turns on linearly above a gate threshold."""
    gate = np.linspace(0, 5, 51)
    share = np.clip((gate - threshold) / (VDD - threshold), 0, 1)
    return Switch(drain, gate, np.outer(drain / ohms, share))


def parameters(**changes):
    edges = {name: Edge(3 * NS, 0.5 * NS) for name in EDGES}
    edges["setoff_off"] = Edge(4 * NS, 0.5 * NS)
    found = Parameters(
        vdd=VDD, cf=20e-12, ctop_low=0.5e-12, ctop_high=0.5e-12, c_wiring=0.0, cbot=0.3e-12, latch_charge=0.0, leak=0.0,
        chain=resistor(100, np.linspace(-1, 6, 71)), m1=resistor(10, np.linspace(-1, 6, 71)),
        m2=resistor(150, np.linspace(-1, 6, 71)), stack=resistor(80, np.linspace(-1, 11, 121)),
        keeper=Switch(np.linspace(-1, 11, 13), np.linspace(0, 5, 6), np.zeros((13, 6))), edges=edges)
    return dataclasses.replace(found, **changes)


# Charge sharing

def test_no_top_capacitance_doubles_the_supply():
    assert charge_sharing(VDD, 20e-12, 0.0) == pytest.approx(2 * VDD)


def test_charge_sharing_ratio():
    assert charge_sharing(4.0, 20e-12, 5e-12) == pytest.approx(4.0 + 4.0 * 0.8)


def test_smaller_flying_capacitor_lowers_the_level():
    assert charge_sharing(VDD, 10e-12, 2.5e-12) < charge_sharing(VDD, 20e-12, 2.5e-12)


# The circuit model

def test_settled_pulse_follows_charge_sharing():
    found = levels(parameters(), VDD, 60 * NS, 30 * NS, NO_ARM)
    ctop = 2e-12 + 0.5e-12
    assert found["supply"] == pytest.approx(1.0, abs=1e-3)
    assert found["peak"] == pytest.approx(1 + 20 / (20 + ctop * 1e12), abs=2e-3)
    assert found["ground"] == pytest.approx(0.0, abs=1e-3)


def test_halved_flying_capacitor_lowers_the_peak():
    full = levels(parameters(), VDD, 60 * NS, 30 * NS, NO_ARM)["peak"]
    half = levels(parameters(cf=10e-12), VDD, 60 * NS, 30 * NS, NO_ARM)["peak"]
    assert half < full - 0.05
    assert half == pytest.approx(1 + 10 / 12.5, abs=3e-3)


def test_latch_charge_comes_off_the_peak():
    clean = levels(parameters(), VDD, 60 * NS, 30 * NS, NO_ARM)["peak"]
    loaded = levels(parameters(latch_charge=2e-12), VDD, 60 * NS, 30 * NS, NO_ARM)["peak"]
    assert (clean - loaded) * VDD == pytest.approx(2e-12 / 22.5e-12, rel=0.05)


def test_short_supply_phase_leaves_cf_short():
    # 100 ohm into 22.5 pF: tau 2.25 ns; 5 ns of the 10 ns phase pass before MPa's edge
    found = levels(parameters(), VDD, 10 * NS, 30 * NS, NO_ARM)
    assert found["supply"] == pytest.approx(1 - math.exp(-(10 - 3) / 2.25), abs=0.03)
    assert found["supply"] < 0.99


def test_motional_arm_droops_the_doubled_level():
    found = levels(parameters(), VDD, 30 * NS, 30 * NS)
    quiet = levels(parameters(), VDD, 30 * NS, 30 * NS, NO_ARM)
    assert found["doubled"] < found["peak"] - 0.005
    assert quiet["doubled"] == pytest.approx(quiet["peak"], abs=1e-3)


def test_leak_conductance_droops_towards_the_supply():
    # CB is held by M2, so OUT decays to VDD through the conductance on Cf + Ctop
    conductance, t2 = 5e-6, 1000 * NS
    found = levels(parameters(leak_conductance=conductance), VDD, 60 * NS, t2, NO_ARM)
    tau = 22.5e-12 / conductance
    expected = 1 + (found["peak"] - 1) * math.exp(-(t2 - 5 * NS) / tau)
    assert found["doubled"] == pytest.approx(expected, abs=0.005)
    assert found["doubled"] < found["peak"] - 0.1


def test_reference_reports_the_least_peak_of_three():
    found, _ = reference(parameters(), count=3)
    assert found["peak"] == pytest.approx(1 + 20 / 22.5, abs=0.02)
    assert 0 < found["step"] < 5 * NS
    assert 0 < found["fall"] < 15 * NS


@pytest.mark.parametrize("change", [
    {"cf": -20e-12}, {"cf": float("nan")}, {"ctop_high": 0.0}, {"leak": float("nan")}, {"leak_conductance": -1e-6}, {"divider_k": 1.5},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(ModelError):
        levels(parameters(**change), VDD, 30 * NS, 30 * NS)


def test_missing_gate_edge_fails():
    edges = dict(parameters().edges)
    del edges["g2b_on"]
    with pytest.raises(ModelError):
        levels(parameters(edges=edges), VDD, 30 * NS, 30 * NS)


def test_table_short_of_the_supply_fails():
    short = resistor(100, np.linspace(-1, 3, 41))
    with pytest.raises(ModelError):
        levels(parameters(chain=short), VDD, 30 * NS, 30 * NS)


def test_table_with_nan_fails():
    current = np.ones((3, 2))
    current[1, 1] = np.nan
    with pytest.raises(ModelError):
        Switch([0, 1, 2], [0, 1], current)


def test_parameters_survive_json_and_garbled_json_fails():
    text = json.dumps(parameters().as_dict())
    again = Parameters.from_dict(json.loads(text))
    assert again.cf == 20e-12 and again.chain(1.0, VDD) == pytest.approx(0.01)
    broken = json.loads(text)
    del broken["m2"]
    with pytest.raises(ModelError):
        Parameters.from_dict(broken)


def test_switch_interpolates_both_ways():
    table = Switch([0, 1], [0, 2], [[0, 0], [1, 3]])
    assert table(0.5, 1.0) == pytest.approx(1.0)
    assert table(1.0, 1.0) == pytest.approx(2.0)
    assert table(0.5, 0.0) == pytest.approx(0.5)
    assert table(0.0, 2.0) == pytest.approx(0.0)


# Netlist

NETLIST = """* cells
.subckt boot CT CB G1 VSS
X0 CT CB sky130_fd_pr__cap_mim_m3_1 l=26.5 w=30
X1 CB CT sky130_fd_pr__cap_mim_m3_1 w=30
+ l=26.5
X2 CT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 CB G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
Cw0 CB CT 9.129e-13
Cw1 CT VSS 5f
.ends boot
.subckt top OUT VSS
COUT OUT VSS 0.15p $ pad
C2 OUT VSS 10f
.ends
"""


def test_flying_capacitor_parts():
    cells = netlist.subcircuits(NETLIST)
    units, plain = netlist.flying_capacitor(cells)
    assert units == {(30.0, 26.5): 2}
    assert plain == pytest.approx(0.9129e-12)


def test_open_cell_drops_only_cf():
    text = netlist.without_flying_capacitor(netlist.subcircuits(NETLIST), ["boot"])
    assert ".subckt boot_open" in text
    assert "X0 " not in text and "X1 " not in text and "Cw0" not in text
    assert "X2 " in text and "X3 " in text and "Cw1" in text


def test_capacitance_on_a_node():
    assert netlist.capacitance_on(netlist.subcircuits(NETLIST), "top", "out") == pytest.approx(0.16e-12)


@pytest.mark.parametrize("word, expected", [("0.15p", 0.15e-12), ("2meg", 2e6), ("10fF", 10e-15), ("9.129e-13", 9.129e-13), ("3", 3.0)])
def test_numbers(word, expected):
    assert netlist.number(word) == pytest.approx(expected)


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.number("p15")
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt boot CT CB\nX0 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flying_capacitor(netlist.subcircuits(".subckt x A B\nC1 A B 1p\n.ends\n"))


# Bench readers

def test_sweep_axes_and_table(tmp_path, monkeypatch):
    deck = "dc vct -0.5 1.5 0.5 vgpab 0 1 0.5\n"
    drain, gate = sweep_axes(deck)
    assert list(drain) == [-0.5, 0.0, 0.5, 1.0, 1.5] and list(gate) == [0.0, 0.5, 1.0]
    rows = [(x, 10 * x + g) for g in gate for x in drain]
    (tmp_path / "chain.dat").write_text("\n".join(f"{x} {y}" for x, y in rows))
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "chain_iv.sp").write_text(deck)
    monkeypatch.setattr("model.bench.DECKS", decks)
    _, _, table = read_table("chain", tmp_path)
    assert table[4, 2] == pytest.approx(16.0)
    assert table[0, 1] == pytest.approx(-4.5)


def test_short_table_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "chain_iv.sp").write_text("dc vct 0 1 0.5 vgpab 0 1 0.5\n")
    (tmp_path / "chain.dat").write_text("0 1\n0.5 2\n")
    monkeypatch.setattr("model.bench.DECKS", decks)
    with pytest.raises(BenchError):
        read_table("chain", tmp_path)


def test_missing_figure_fails():
    assert values("cf = 2\nk = 0.5\n", ["cf"]) == {"cf": 2.0}
    with pytest.raises(BenchError):
        values("cf = 2\n", ["cf", "k"])
    with pytest.raises(BenchError):
        values("cf = nan\n", ["cf"])


# Screen

def comparator(mean=0.0, sigma=0.0, noise=0.0):
    return screen.Comparator((0.03, 0.66), (mean, mean), (sigma, sigma), noise)


def test_ideal_screen_trips_at_its_setting():
    centre, sigma = screen.trip(4.0, 0.95, screen.K_NOMINAL, 0.0, 0.0, comparator())
    assert centre == pytest.approx(0.95) and sigma == 0


def test_offset_and_ratio_move_the_trip():
    centre, _ = screen.trip(4.0, 0.95, screen.K_NOMINAL, 0.0, 0.0, comparator(mean=1e-3))
    assert centre == pytest.approx(0.95 + 1e-3 / screen.K_NOMINAL / 4.0)
    centre, _ = screen.trip(4.0, 0.95, 2 * screen.K_NOMINAL, 0.0, 0.0, comparator())
    assert centre == pytest.approx(0.475)
    _, sigma = screen.trip(4.0, 0.95, screen.K_NOMINAL, 0.0, 0.0, comparator(sigma=3e-3, noise=4e-3))
    assert sigma == pytest.approx(5e-3 / screen.K_NOMINAL / 4.0)


GOOD = {"supply": 0.99, "peak": 1.86, "doubled": 1.84, "ground": 0.0, "ground_strobe": 0.0}
LOW_PEAK = {"supply": 0.99, "peak": 1.78, "doubled": 1.77, "ground": 0.0, "ground_strobe": 0.0}
SHORT = {"supply": 0.90, "peak": 1.78, "doubled": 1.77, "ground": 0.0, "ground_strobe": 0.0}


def exact_trips():
    return {name: (setting, 1e-6) for name, (setting, _, _) in screen.SETTINGS.items()}


def test_bad_part_that_clears_the_screen_escapes():
    assert screen.is_bad(LOW_PEAK) and not screen.is_bad(GOOD)
    result = screen.outcome([(GOOD, exact_trips()), (LOW_PEAK, exact_trips())], [0.75, 0.25])
    assert result == pytest.approx({"bad": 0.25, "escapes": 0.25, "overkill": 0.0})
    result = screen.outcome([(LOW_PEAK, exact_trips()), (GOOD, exact_trips())], [0.25, 0.75])
    assert result == pytest.approx({"bad": 0.25, "escapes": 0.25, "overkill": 0.0})


def test_rejected_bad_part_is_no_escape():
    result = screen.outcome([(SHORT, exact_trips()), (GOOD, exact_trips())], [0.5, 0.5])
    assert result == pytest.approx({"bad": 0.5, "escapes": 0.0, "overkill": 0.0})


def test_good_part_near_a_setting_is_overkill_half_the_time():
    near = dict(GOOD, doubled=1.75)
    trips = dict(exact_trips(), doubled=(1.75, 0.01))
    result = screen.outcome([(near, trips)], [1.0])
    assert result["overkill"] == pytest.approx(0.5)


def test_weights_must_add_up():
    with pytest.raises(screen.ScreenError):
        screen.outcome([(GOOD, exact_trips())], [0.5])
