import re
import subprocess
from pathlib import Path

import pytest

from alodac_meas import probed
from alodac_meas.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CORE = (ROOT / "circuits" / "alodac_core.sp").read_text()
FAULT = "xdrv5 AVDD DVDD VSS T5 CELL4 BUSP BUSN VBP VONG alodac_driver weight=16"


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def cards_by_name(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and line[0] not in "*."}


# AMMETERS

def test_every_cell_and_the_replica_get_an_ammeter():
    cards = cards_by_name(probed.probe(CORE))
    for k in range(19):
        assert cards[f"xdrv{k}"][5] == f"CELL{k}_xdrv{k}"
        assert cards[f"vcell{k}"] == [f"vcell{k}", f"CELL{k}", f"CELL{k}_xdrv{k}", "0"]
    assert cards["xref"][4] == "VBP_xref"
    assert cards["vreplica"] == ["vreplica", "VBP", "VBP_xref", "0"]


def test_instances_keep_their_names_and_order():
    text = probed.probe(CORE)
    assert instances(text) == instances(CORE)
    assert len(instances(text)) == 28
    kept = [line for line in text.splitlines() if line[:1].lower() == "x" and not line.startswith(("xdrv", "xref"))]
    assert kept == [line for line in CORE.splitlines() if line[:1].lower() == "x" and not line.startswith(("xdrv", "xref"))]


def test_ports_and_parameter_are_those_of_the_core():
    text = probed.probe(CORE)
    core = next(line for line in CORE.splitlines() if line.startswith(".subckt"))
    assert next(line for line in text.splitlines() if line.startswith(".subckt")) == core.replace("alodac_core", "alodac_core_probed")
    assert text.rstrip().endswith(".ends alodac_core_probed")


def test_switch_on_the_wrong_cell_reaches_the_ammeters():
    text = probed.probe(CORE.replace("xdrv5 AVDD DVDD VSS T5 CELL5 BUSP BUSN VBP VONG alodac_driver weight=16", FAULT))
    cards = cards_by_name(text)
    assert cards["vcell4"][1] == "CELL4" and cards["vcell5"][1] == "CELL4"
    assert cards["xdrv5"][5] == "CELL4_xdrv5"


# REFUSALS

@pytest.mark.parametrize("old, new, message", [
    ("xdrv7 AVDD DVDD VSS T7 CELL7 BUSP BUSN VBP VONG alodac_driver weight=16\n", "", "no driver xdrv7"),
    ("xdrv7 AVDD DVDD VSS T7 CELL7 BUSP BUSN VBP VONG alodac_driver", "xdrv7 AVDD DVDD VSS T7 CELL7 BUSP BUSN VBP alodac_driver", "8 nodes"),
    ("xdrv7 AVDD", "xdrv4 AVDD", "twice"),
    ("xdrv7 AVDD", "xsw7 AVDD", "not named"),
    (" IOUTP IOUTN rail=1", " IOUTP rail=1", "25 ports"),
    (" T1 T2 T3", " T2 T1 T3", "expected AVDD"),
    ("xref AVDD VSS IREF VBP VCASC VCASR0 VONG VGO alodac_ref\n", "", "0 instances of alodac_ref"),
    (".ends alodac_core", "", "no .ends"),
    (".subckt alodac_core ", ".subckt alodac_kern ", "no .subckt alodac_core"),
    ("* BIAS", ".subckt inner A B", "a .subckt inside"),
])
def test_an_unparsable_core_is_refused(old, new, message):
    assert old in CORE
    with pytest.raises(MeasurementError, match=message):
        probed.probe(CORE.replace(old, new, 1))


def test_a_net_named_like_an_ammeter_side_is_refused():
    with pytest.raises(MeasurementError, match="already in use"):
        probed.probe(CORE.replace("xcbn BUSN VSS", "xcbn CELL3_xdrv3 VSS"))


def test_command_line_writes_and_refuses(tmp_path, capsys):
    target = tmp_path / "probed.sp"
    assert probed.main([str(ROOT / "circuits" / "alodac_core.sp"), str(target)]) == 0
    assert target.read_text() == probed.probe(CORE)

    broken = tmp_path / "core.sp"
    broken.write_text(CORE.replace("xdrv18 ", "* xdrv18 "))
    assert probed.main([str(broken), str(tmp_path / "other.sp")]) == 1
    assert "no driver xdrv18" in capsys.readouterr().err
    assert not (tmp_path / "other.sp").exists()
    assert probed.main([str(tmp_path / "missing.sp"), str(tmp_path / "other.sp")]) == 1


# IN NGSPICE
# Stand-in blocks: cell k sources k + 1 uA, and the reference sinks 40 uA from VBP.

STUBS = """\
.subckt alodac_ref AVDD VSS IREF IB1 IB2 IB3 IB4 IB5
isink IB1 VSS 40u
r2 IB2 VSS 1meg
r3 IB3 VSS 1meg
r4 IB4 VSS 1meg
r5 IB5 VSS 1meg
rin IREF VSS 1meg
.ends
.subckt alodac_bias AVDD VSS VCASC VCASR0 VONG VGO
r1 AVDD VCASC 1meg
r2 AVDD VCASR0 1meg
.ends
.subckt alodac_range AVDD DVDD VSS RANGE VCASR0 VCASR
r1 VCASR0 VCASR 1k
.ends
.subckt alodac_array_mesh AVDD WELL {pieces} rail=1
rwell AVDD WELL 1
{mesh}
.ends
.subckt alodac_array {pieces} WELL VBP VCASC VCASR {cells}
rvbp AVDD0 VBP 10k
{sources}
.ends
.subckt alodac_driver AVDD DVDD VSS IN CELL OUTP OUTN VBP VONG weight=16
rn CELL OUTN 1k
rp OUTP VSS 1meg
.ends
.subckt Rparasitic a b R=1
r1 a b {{R}}
.ends
.subckt cparasitic a b c=1f
c1 a b {{c}}
.ends
""".format(pieces=" ".join(f"AVDD{k}" for k in range(16)), mesh="\n".join(f"r{k} AVDD AVDD{k} 1" for k in range(16)),
           cells=" ".join(f"CELL{k}" for k in range(19)),
           sources="\n".join(f"i{k} AVDD0 CELL{k} {k + 1}u" for k in range(19)))


def ammeter_currents(folder, core, stubs=STUBS):
    (folder / "probed.sp").write_text(probed.probe(core))
    names = " ".join(f"i(v.xdut.vcell{k})" for k in range(19))
    deck = folder / "deck.sp"
    deck.write_text(f"""ammeters of the probed core
{stubs}
.include probed.sp
vavdd avdd 0 3.3
xdut avdd avdd 0 0 0 {' '.join(['0'] * 19)} ioutp ioutn alodac_core_probed
rp ioutp 0 1k
rn ioutn 0 1k
.control
op
print {names} i(v.xdut.vreplica)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("i(v.xdut.") and " = " in line:
            name, value = line.split(" = ")
            values[name[len("i(v.xdut."):-1]] = float(value)
    return values


def test_ammeters_read_each_cell_and_the_replica(tmp_path):
    values = ammeter_currents(tmp_path, CORE)
    for k in range(19):
        assert values[f"vcell{k}"] == pytest.approx((k + 1) * 1e-6, rel=1e-5)
    assert values["vreplica"] == pytest.approx(40e-6, rel=1e-5)


def test_ammeters_share_the_neighbour_cell_under_the_fault(tmp_path):
    # the open cell's cascodes fall into triode, so its source becomes a resistor here
    stubs = STUBS.replace("i5 AVDD0 CELL5 6u", "r5 AVDD0 CELL5 1meg")
    values = ammeter_currents(tmp_path, CORE.replace("xdrv5 AVDD DVDD VSS T5 CELL5 BUSP BUSN VBP VONG alodac_driver weight=16", FAULT), stubs)
    assert values["vcell4"] + values["vcell5"] == pytest.approx(5e-6, rel=1e-5)
    assert values["vcell4"] == pytest.approx(values["vcell5"], rel=1e-3)


# BENCHES

@pytest.mark.parametrize("deck", ["linearity.sp", "model_core.sp"])
def test_benches_read_only_ammeters_of_the_probed_core(deck):
    text = (ROOT / "benches" / deck).read_text()
    cards = cards_by_name(probed.probe(CORE))
    assert "@" not in text
    assert re.search(r"^xdut .* alodac_core_probed$", text, re.MULTILINE)
    for name, index in re.findall(r"i\(v\.xdut\.(\w+?)(\{\$k\})?\)", text):
        names = [f"{name}{k}" for k in range(19)] if index else [name]
        assert all(cards.get(meter, [""])[0] == meter for meter in names), name
    for loop in re.findall(r"foreach k ([\d ]+)\n", text):
        assert loop.split() == [str(k) for k in range(19)]
