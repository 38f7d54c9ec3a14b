import importlib.util
from pathlib import Path

import pytest

from titratedtaps.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_count_is_read():
    assert model_bench.count_unknown("clocks on\nunknown_outputs = 12\ndone\n", "log") == 12
    assert model_bench.count_unknown("unknown_outputs = 0\n", "log") == 0


@pytest.mark.parametrize("output", ["", "unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs = x\n",
                                    "unknown_outputs=3\n"])
def test_missing_repeated_or_garbled_count_fails(output):
    with pytest.raises(BenchError):
        model_bench.count_unknown(output, "log")


def test_every_rtl_file_is_compiled_package_first():
    names = [path.name for path in model_bench.SOURCES]
    assert names[0] == "dll_control_pkg.sv"
    assert set(names) == {path.name for path in (ROOT / "logic" / "dll_control").glob("*.sv")}
