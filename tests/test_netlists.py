"""Pins of soard and its decoder in the netlists, fixtures and benches."""

import os
import pathlib
import re

import pytest

CODE = [f"CODE{bit}" for bit in range(9, -1, -1)]
PINS = ["VDDA", "VSSA", "VDDD", "VSSD", "VDDDRV", "VSSDRV", "IREF", "CLK", "RST_N", "SEQ"] + CODE + ["OUTP", "OUTN"]
DECODER_PINS = ["CLK", "RST_N", "SEQ"] + CODE + [f"D{bit}" for bit in range(36)] + ["VDDD", "VSSD"]


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_ports(path, name):
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no subcircuit {name}")


def instance(path, name):
    for line in statements(path):
        words = line.split()
        if words[0].upper() == name:
            return words[1:]
    raise AssertionError(f"{path} has no instance {name}")


def bracketed(line):
    """The bracketed vectors of an XSPICE instance line, each as a list of words."""
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def xspice(path, name):
    return next(line for line in statements(path) if line.split()[0] == name)


# ports
def test_soard_takes_seq_after_rst_n():
    assert subckt_ports("spice/soard.spice", "soard") == PINS


def test_decoder_takes_seq_after_rst_n():
    assert subckt_ports("spice/decoder.spice", "decoder") == DECODER_PINS
    assert instance("spice/soard.spice", "XDEC") == DECODER_PINS + ["decoder"]


def test_decoder_bridges_keep_the_cosim_input_order():
    sensed, digital = bracketed(xspice("spice/decoder.spice", "Ainput"))
    assert re.findall(r"%vd\((\w+) VSSD\)", " ".join(sensed)) == ["CLK", "RST_N", "SEQ"] + CODE
    assert digital == [f"{pin.lower()}_d" for pin in ["CLK", "RST_N", "SEQ"] + CODE]
    assert bracketed(xspice("spice/decoder.spice", "Adecoder"))[0] == digital


def test_cosim_wrapper_unpacks_seq_third():
    text = pathlib.Path("rtl/soard_cosim.v").read_text()
    assert "input  wire [12:0] in" in text
    for port, bits in (("clk", "12"), ("rst_n", "11"), ("seq", "10"), ("code", "9:0")):
        assert re.search(rf"\.{port}\s*\(in\[{bits}\]\)", text), port


# fixtures and benches
def test_fixture_ties_every_pin_to_its_own_node():
    nodes = instance("benches/dac_fixture.inc", "XDUT")
    assert nodes == PINS + ["soard"]
    assert "0" not in nodes


def included(deck):
    return [words[1] for words in (line.split() for line in statements(deck)) if words[0].lower() == ".include"]


WHOLE_DAC = sorted(str(path) for path in pathlib.Path("benches").glob("*.sp")
                   if "benches/dac_fixture.inc" in included(path))


def test_every_whole_dac_bench_is_found():
    assert {"benches/ramp.sp", "benches/step.sp", "benches/power.sp", "benches/ramp_sequence.sp"} <= set(WHOLE_DAC)


@pytest.mark.parametrize("deck", WHOLE_DAC)
def test_every_whole_dac_bench_drives_seq_through_50_ohm(deck):
    stimuli = [path for path in included(deck) if path.startswith("benches/stimulus/")]
    sources = [line.split() for path in stimuli for line in statements(path)]
    resistors = [words for words in sources if words[:3] == ["RSEQ", "seq_source", "SEQ"]]
    assert len(resistors) == 1 and resistors[0][3] == "50"
    level = " ".join(next(words[3:] for words in sources if words[0] == "VSEQSRC"))
    if deck == "benches/step.sp":
        assert level.startswith("PWL(0 {0*vddd}") and level.endswith("{1*vddd})")
    else:
        assert level == ("{1*vddd}" if "_sequence" in deck else "{0*vddd}")


# transistor count of the whole DAC
KIT_CELLS = pathlib.Path("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
TRANSISTOR = re.compile(r"sky130_fd_pr__(n|p)fet_\w+")
DAC_TRANSISTORS = 2200


def subcircuits(paths):
    """Each subcircuit's instance lines, by name, from SPICE files."""
    bodies, current = {}, None
    for path in paths:
        for line in statements(path):
            words = line.split(" $")[0].split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = bodies.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current.append(words)
    return bodies


def transistors(bodies, name):
    """Transistors under a subcircuit, with every instance expanded."""
    total = 0
    for words in bodies[name]:
        if not words[0].upper().startswith("X"):
            continue
        model = next((word for word in reversed(words) if "=" not in word), "").lower()
        if TRANSISTOR.fullmatch(model):
            total += 1
        elif model in bodies:
            total += transistors(bodies, model)
        elif not model.startswith("sky130_fd_pr__"):
            raise AssertionError(f"subcircuit {model} of {name} is in no netlist read here")
    return total


def test_whole_dac_holds_at_most_2200_transistors():
    kit = pathlib.Path(str(KIT_CELLS).replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    bodies = subcircuits(sorted(pathlib.Path("spice").glob("*.spice")) + [kit])
    assert transistors(bodies, "latch_driver") > 0 and transistors(bodies, "decap") == 0
    count = transistors(bodies, "soard")
    print(f"soard holds {count} transistors")
    assert 1500 < count <= DAC_TRANSISTORS
