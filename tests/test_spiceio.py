"""The project's readers (spiceio/): raw files that ngspice 45 writes here, read against
closed forms, and SPICE netlists; each fault (a missing file, a truncated raw file, a
garbled line) fails with a message that names the file (and the line)."""
import glob
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spiceio import netlist  # noqa: E402
from spiceio.rawfile import RawError, column, read_raw  # noqa: E402

KINDS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
ANALYSES = ["op", "dc", "tran", "ac", "noise"]


# --------------------------------------------------------------------------- raw files

@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """tests/cases/spiceio/formats.cir run once by ngspice: its folder of raw files."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    work = tmp_path_factory.mktemp("formats")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "spiceio", "formats.cir"), work)
    r = subprocess.run([ngspice, "-b", "formats.cir"], cwd=work, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0 and "error" not in r.stdout.lower(), r.stdout + r.stderr
    return work


def test_each_analysis_against_its_closed_form(raws):
    def one(name):
        plots = read_raw(raws / f"{name}.raw")
        assert len(plots) == 1
        return plots[0]
    op = one("op")
    assert column(op, "v(out)")[0] == pytest.approx(0.5, rel=1e-12)
    assert column(op, "@r1[i]")[0] == pytest.approx(0.5e-3, rel=1e-12)  # as i(@r1[i])
    dc = one("dc")
    assert np.allclose(column(dc, "v(out)"), 0.5 * column(dc, "v(v-sweep)"), rtol=1e-12)
    tran = one("tran")
    t, v = column(tran, "time"), column(tran, "v(out)")
    assert v[-1] == pytest.approx(0.5 * (1 - math.exp(-(t[-1] - 1e-9) / 0.5e-6)), rel=1e-3)
    ac = one("ac")
    assert ac["data"].dtype == complex
    f = column(ac, "frequency").real
    h = 0.5 / (1 + 2j * math.pi * f * 500 * 1e-9)
    assert np.max(np.abs(column(ac, "v(out)") - h)) < 1e-9
    noise = one("noise")
    kt = 1.380649e-23 * 300.15
    assert column(noise, "onoise_spectrum")[0] == pytest.approx(math.sqrt(4 * kt * 500), rel=1e-3)


@pytest.mark.parametrize("name", ANALYSES + ["three"])
def test_ascii_reads_as_binary(raws, name):
    binary, ascii_ = read_raw(raws / f"{name}.raw"), read_raw(raws / f"{name}_ascii.raw")
    assert len(binary) == len(ascii_) == (3 if name == "three" else 1)
    for b, a in zip(binary, ascii_):
        assert (b["plotname"], b["names"], b["data"].shape) == \
            (a["plotname"], a["names"], a["data"].shape)
        assert np.allclose(b["data"], a["data"], rtol=1e-14, atol=0)


def test_appended_plots_in_order(raws):
    three = read_raw(raws / "three.raw")
    assert [p["plotname"] for p in three] == \
        ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves"]
    for p, name in zip(three, ["ac", "tran", "noise"]):
        alone = read_raw(raws / f"{name}.raw")[0]
        same = [n for n in p["names"] if n in alone["names"]]
        assert same == p["names"]
        for n in same:
            assert np.array_equal(column(p, n), column(alone, n))


def test_raw_missing_or_empty(tmp_path):
    with pytest.raises(RawError, match="nothere.raw: missing"):
        read_raw(tmp_path / "nothere.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw: empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("name,says", [("tran.raw", r"truncated \(\d+ of \d+ data bytes\)"),
                                       ("tran_ascii.raw", "truncated ascii data"),
                                       ("three.raw", "header ends early")])
def test_raw_truncated(raws, tmp_path, name, says):
    blob = (raws / name).read_bytes()
    # three.raw: cut inside the header of its third plot; the others: in their data
    cut = blob.rfind(b"Title:") + 40 if name == "three.raw" else len(blob) - 100
    (tmp_path / name).write_bytes(blob[:cut])
    with pytest.raises(RawError, match=f"{name}: {says}"):
        read_raw(tmp_path / name)


def test_raw_garbled_header(raws, tmp_path):
    blob = (raws / "op.raw").read_bytes().replace(b"No. Points: 1", b"No. Points: one")
    (tmp_path / "op.raw").write_bytes(blob)
    with pytest.raises(RawError, match="op.raw: unread header line"):
        read_raw(tmp_path / "op.raw")


def test_absent_vector_names_the_file(raws):
    op = read_raw(raws / "op.raw")[0]
    with pytest.raises(RawError, match=r"op.raw: no vector 'v\(nowhere\)'"):
        column(op, "v(nowhere)")


# --------------------------------------------------------------------------- netlists

def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_unparsed_line_is_an_error(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt pair LP LN TAIL VB VSS\nXM1 LP GP TAIL VSS sg13_lv_nmos w=10u l=0.13u\n"
                 "garbage here\n.ends pair\n")
    subs, errs = netlist.as_written(p, KINDS)
    assert errs and "garbage" in errs[0]
    assert subs["pair"].devices["XM1"].w == pytest.approx(10e-6)


def test_param_expressions(tmp_path):
    p = tmp_path / "b.spice"
    p.write_text(".subckt b A VSS\n.param wp=16u ngp=8\n"
                 "XM1 A A VSS VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp} m=2 ; note\n"
                 "XC1 A VSS cap_cmim w={2*wp}\n+ l=8u\n.ends b\n")
    subs, errs = netlist.as_written(p, KINDS)
    assert not errs
    m = subs["b"].devices["XM1"]
    assert (m.w, m.p["ng"], m.m) == (pytest.approx(16e-6), 8, 2)
    assert subs["b"].devices["XC1"].w == pytest.approx(32e-6)


def test_as_written_names_file_and_line(tmp_path):
    p = write(tmp_path, "c.spice", ".subckt c A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u\n"
              "XM2 A A VSS VSS sg13_lv_nmos w={nowhere} l=1u\n.ends c\nR9 A VSS 1k\n")
    subs, errs = netlist.as_written(p, KINDS)
    assert errs == ["c.spice:5: an element outside a subcircuit",
                    "c.spice:2: XM1: sg13_lv_nmos without w and l",
                    "c.spice:3: cannot evaluate '{nowhere}' (name 'nowhere' is not defined)"]
    assert subs["c"].devices == {}


def test_netlist_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="gone.spice: missing"):
        netlist.Netlist().read_file(tmp_path / "gone.spice")
    with pytest.raises(netlist.NetlistError, match="gone.spice: missing"):
        netlist.as_written(tmp_path / "gone.spice", KINDS)
    p = write(tmp_path, "inc.spice", "* includes a file that is not there\n.include gone.spice\n")
    with pytest.raises(netlist.NetlistError, match="gone.spice: missing"):
        netlist.Netlist().read_file(p)


@pytest.mark.parametrize("line,says", [
    ("xm1 a", r"g.spice:3: cannot read the line 'xm1 a'"),
    ("1.5 a b", r"g.spice:3: cannot read the line '1.5 a b'"),
    (".param w", r"g.spice:3: unread .param 'w'"),
])
def test_garbled_line_names_file_and_line(tmp_path, line, says):
    p = write(tmp_path, "g.spice", f"* a block\n.subckt g a b\n{line}\nr1 a b 1k\n.ends g\n")
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.Netlist().read_file(p)


def test_continuation_without_card(tmp_path):
    p = write(tmp_path, "k.spice", "* a comment\n+ w=1u\n")
    with pytest.raises(netlist.NetlistError, match="k.spice:2: continuation with no card"):
        netlist.Netlist().read_file(p)


def test_flatten_passes_parameters_down(tmp_path):
    p = write(tmp_path, "h.spice", "* two levels\n.param rr=2k\n"
              ".subckt leaf a b w=1u\n.param l2={2*w}\nxm a b a 0 sg13_lv_nmos w={w} l={l2}\n"
              "r1 a b {rr}\n.ends leaf\n"
              ".subckt top p q\nxl1 p q leaf w=3u\nxl2 q 0 leaf\ncx p q cap_cmim w=1u l=1u\n"
              ".ends top\n")
    net = netlist.Netlist()
    net.read_file(p)
    devs = netlist.flatten(net, [(1, "xdut in out top")], {}, {"sg13_lv_nmos", "resistor"},
                           {"cap_cmim"})
    got = [(d.kind, d.path, d.nodes, d.params) for d in devs]
    assert got == [
        ("sg13_lv_nmos", "xdut.xl1.xm", ["in", "out", "in", "0"], "w=3e-06 l=6e-06"),
        ("resistor", "xdut.xl1.r1", ["in", "out"], "2000"),
        ("sg13_lv_nmos", "xdut.xl2.xm", ["out", "0", "out", "0"], "w=1e-06 l=2e-06"),
        ("resistor", "xdut.xl2.r1", ["out", "0"], "2000")]
    assert netlist.top_params(net, {})["rr"] == 2000
    with pytest.raises(netlist.NetlistError, match="bench:7: subcircuit 'nowhere'"):
        netlist.flatten(net, [(7, "xdut in out nowhere")], {}, {"resistor"}, set())


def test_project_files_read():
    """Every SPICE file of the project reads without an error (the stricter line check of
    spiceio/netlist.py finds nothing in them)."""
    files = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice"))
                   + glob.glob(os.path.join(ROOT, "benches", "*.sp"))
                   + glob.glob(os.path.join(ROOT, "benches", "lib", "*.spice"))
                   + glob.glob(os.path.join(ROOT, "tests", "cases", "*.spice")))
    assert len(files) > 15
    for f in files:
        netlist.Netlist().read_file(f)
