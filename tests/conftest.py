import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# benches/cancel.py imports frontend as a top-level module
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


@pytest.fixture(scope="session")
def cancel_bench():
    spec = importlib.util.spec_from_file_location("cancel_bench", ROOT / "benches" / "cancel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
