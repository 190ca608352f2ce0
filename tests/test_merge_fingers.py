import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* ota1, extracted by Magic
.subckt pair vdd vss inp inn outp
X0 tail inp outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=11.4 l=1.5
X1 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=1 ps=4
+ w=11.4 l=1.5
X2 tail inp outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=11.4 l=1.5
X3 tail inn outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=11.4 l=1.5
X4 tail inp outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=7 l=1.5
X5 outp vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 outp vss 1.5e-15
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance():
    merged = devices(merge_fingers.convert(NETLIST))
    first = next(words for words in merged if words[0] == "X0")
    values = dict(word.split("=") for word in first if "=" in word)
    assert first[1:5] == ["tail", "inp", "outp", "vdd"]
    assert values["m"] == values["mult"] == "3"

    # X1 is turned round, so its source area counts on the drain side
    assert float(values["ad"]) == (1 + 1 + 1) / 3
    assert float(values["as"]) == (2 + 3 + 1) / 3
    assert float(values["pd"]) == 4
    assert float(values["ps"]) == (6 + 8 + 4) / 3


def test_other_gates_sizes_and_elements_are_kept():
    text = merge_fingers.convert(NETLIST)
    names = [words[0] for words in devices(text)]
    assert sorted(names) == ["X0", "X3", "X4", "X5"]
    assert "Cw0 outp vss 1.5e-15" in text
    assert text.count(".subckt") == text.count(".ends") == 1


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    script = Path(merge_fingers.__file__)
    result = subprocess.run([sys.executable, script, source, tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no .subckt" in result.stderr
