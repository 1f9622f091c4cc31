import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "make_parameters_design.py"
DESIGN = ROOT / "build" / "tests" / "parameters_design.json"


def pytest_configure(config):
    # the design-value parameters are written afresh for every session, from their generator
    spec = importlib.util.spec_from_file_location("make_parameters_design", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    DESIGN.parent.mkdir(parents=True, exist_ok=True)
    generator.design().save(DESIGN)
