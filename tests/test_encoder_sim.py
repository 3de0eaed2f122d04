import importlib.util
from pathlib import Path

import numpy as np
import pytest

from clomod import prbs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("encoder_sim", ROOT / "benches/encoder_sim.py")
encoder_sim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(encoder_sim)

COMPLETE = "cycles = 10\nchecks = 40\nfailures = 0\nunknown_outputs = 0\n"


def test_summary_reads_every_figure():
    figures = encoder_sim.summary("FAIL main, a case\n" + COMPLETE + "transitions_3b = 64\n")
    assert figures["checks"] == 40
    assert figures["transitions_3b"] == 64


@pytest.mark.parametrize("text", [
    COMPLETE.replace("unknown_outputs = 0\n", ""),
    COMPLETE.replace("checks = 40", "checks = 0"),
    COMPLETE + "failures = 3\n",
    COMPLETE.replace("failures = 0", "failures = x"),
    "",
])
def test_summary_refuses_a_missing_garbled_or_empty_record(text):
    with pytest.raises(SystemExit) as stop:
        encoder_sim.summary(text)
    assert stop.value.code != 0


def test_compile_error_exits_non_zero(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module encoder_bench; initial begin $display(\"checks = 1\") end endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(encoder_sim, "SOURCES", [str(broken)])
    with pytest.raises(SystemExit) as stop:
        encoder_sim.main([])
    assert stop.value.code != 0


def test_prbs7_levels_sent_as_the_link_source_sends_them(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    encoder_sim.main(["+levels"])
    rows = np.array([line.split()[2:] for line in capsys.readouterr().out.splitlines()
                     if line.startswith("PRBS-7 level ")], dtype=int)
    for bits in (2, 3):
        sent = rows[rows[:, 0] == bits, 1]
        assert np.array_equal(sent, prbs.levels(bits, 127))
