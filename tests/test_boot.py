"""Device-voltage check of the boosting circuits."""

import numpy as np
import pytest

from jinsettle import benches, boot, corners

NETLIST = """* two cells
.subckt one A B EN VSS
XN A EN B VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC A B cap_cmim w=5u l=5u
.ends one
.subckt two P Q
XM1 P Q I VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends two
"""
INSTANCES = (("xa", "one", ("in", "out", "g", "0")),)
DATA = "boot.dat"


def write(folder, names, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / DATA).write_text("\n".join(lines) + "\n")
    return folder


def stress_of(gate, drain, source):
    """Stresses of one NMOS whose nets hold the given voltages at the second of three time points."""
    scale = np.array([0.0, 1e-9, 2e-9])
    waves = {name: np.array([0.0, value, 0.0]) for name, value in (("in", drain), ("g", gate), ("out", source))}
    found = boot.stresses(boot.devices(NETLIST, INSTANCES), scale, waves)
    return {item.pair: item for item in found}


def test_devices_take_the_instance_nets():
    print("the MOS device of the cell is wired to the deck's nets, and the capacitor is not a device")
    found = boot.devices(NETLIST, INSTANCES)
    assert found == [boot.Device("xa.xn", "in", "g", "out")]


def test_inner_net_gets_the_instance_name():
    print("a net inside a cell is named instance.net, as ngspice names it")
    found = boot.devices(NETLIST, (("xb", "two", ("n1", "n2")),))
    assert found == [boot.Device("xb.xm1", "n1", "n2", "xb.i")]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt one", ".subckt none"), "defined 0 times"),
    (NETLIST + NETLIST, "defined 2 times"),
    (NETLIST.replace(".ends one", ""), "no .ends"),
])
def test_bad_netlist_fails(text, message):
    print(f"a netlist that the check cannot read stops it: {message}")
    with pytest.raises(boot.BootError, match=message):
        boot.devices(text, INSTANCES)


def test_port_count_mismatch_fails():
    print("an instance with the wrong number of nets stops the check")
    with pytest.raises(boot.BootError, match="ports"):
        boot.devices(NETLIST, (("xa", "one", ("in", "out")),))


@pytest.mark.parametrize("pair, volts, nets", [
    ("gs", 1.33, (1.33, 0.0, 0.0)),
    ("gs", -1.33, (0.0, 0.0, 1.33)),
    ("gd", 1.33, (1.33, 0.0, 0.0)),
    ("gd", -1.33, (0.0, 1.33, 0.0)),
    ("ds", 1.33, (0.0, 1.33, 0.0)),
    ("ds", -1.33, (0.0, 0.0, 1.33)),
])
def test_ten_millivolts_past_the_limit_fails(pair, volts, nets):
    print(f"a {pair} of {volts:+.2f} V is past {boot.LIMIT} V")
    found = stress_of(*nets)
    assert found[pair].volts == pytest.approx(volts)
    assert found[pair].seconds == pytest.approx(1e-9)
    assert found[pair] in boot.over(list(found.values()))


@pytest.mark.parametrize("nets", [(1.31, 0.0, 0.0), (0.0, 1.31, 0.0), (0.0, 0.0, 1.31), (-1.31, 0.0, 0.0)])
def test_ten_millivolts_inside_the_limit_passes(nets):
    print(f"gate, drain and source at {nets} V stay within {boot.LIMIT} V")
    assert boot.over(list(stress_of(*nets).values())) == []


def test_largest_magnitude_in_either_order():
    print("the worst stress is the largest magnitude, whichever comes first and whatever its sign")
    low = boot.Stress("a", "gs", -1.2, 0.0)
    high = boot.Stress("b", "ds", 1.1, 0.0)
    assert boot.worst([low, high]) == low
    assert boot.worst([high, low]) == low
    assert boot.worst([boot.Stress("c", "gd", 1.25, 0.0), low]).volts == 1.25


def test_no_stress_fails():
    with pytest.raises(boot.BootError):
        boot.worst([])


def test_missing_waveform_fails(tmp_path):
    print("a device net without a waveform stops the check")
    folder = write(tmp_path / "run", ["v(in)", "v(g)"], [[0, 0.5, 1.0], [1e-9, 0.5, 1.0]])
    scale, waves = boot.read(folder, DATA)
    with pytest.raises(boot.BootError, match="net out"):
        boot.stresses(boot.devices(NETLIST, INSTANCES), scale, waves)


def test_missing_file_fails(tmp_path):
    print("a run without its waveform file stops the check")
    with pytest.raises(boot.BootError, match="missing"):
        boot.read(tmp_path, DATA)


def test_garbled_file_fails(tmp_path):
    print("a waveform file with a word among its numbers stops the check")
    folder = write(tmp_path / "run", ["v(in)"], [[0, 0.5], [1e-9, 0.5]])
    path = folder / DATA
    path.write_text(path.read_text() + "2e-9 oops\n")
    with pytest.raises(boot.BootError, match="not numeric"):
        boot.read(folder, DATA)


def test_column_that_is_not_a_voltage_fails(tmp_path):
    folder = write(tmp_path / "run", ["i(vdd)"], [[0, 0.5], [1e-9, 0.5]])
    with pytest.raises(boot.BootError, match="not a node voltage"):
        boot.read(folder, DATA)


def test_circuit_instances_are_in_the_netlist():
    print("every instance of every circuit names a subckt of the mdac netlist with as many ports")
    text = benches.MDAC_NETLISTS[2].read_text()
    for name, circuit in boot.CIRCUITS.items():
        found = boot.devices(text, circuit.instances)
        print(f"  {name}: {len(found)} devices")
        assert found


def test_decks_keep_every_device_within_the_limit(tmp_path):
    print("benches/boot.sp and benches/boot_mdac.sp on the mdac netlist: every device of every boosting circuit "
          "within 1.32 V at the six schematic corners")
    names = [corner.name for corner in corners.schematic()]
    found = boot.run(tmp_path, names, benches.MDAC_NETLISTS[2])
    assert list(found) == list(boot.CIRCUITS)
    for circuit, by_corner in found.items():
        assert list(by_corner) == names
        for corner, items in by_corner.items():
            worst = boot.worst(items)
            print(f"  {circuit} at {corner}: {worst.device} {worst.pair} {worst.volts:+.3f} V")
            assert len({item.device for item in items}) == len(items) // 3
    assert [item for by_corner in found.values() for items in by_corner.values() for item in boot.over(items)] == []
