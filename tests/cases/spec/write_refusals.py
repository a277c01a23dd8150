# ----------------------------------------------------------------------
# write_refusals.py  Spec files that haus check and emit must refuse
# ----------------------------------------------------------------------

from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE.parents[2] / "specs" / "membrane.toml"

# file, description, text replaced, replacement
CASES = [
    ("area_overflow",  "budget.area as a 401-digit integer",
     "area           = 20000", "area           = 1" + "0" * 400),
    ("weight_1_67",    "a weight of 1/67, more than 64 units of C",
     "weight  = 0.125", "weight  = 0.014925373134328358"),
    ("weight_1e-3",    "a weight of 1e-3, more than 64 units of C",
     "weight  = 0.125", "weight  = 1e-3"),
    ("noise_1e-7",     "a noise limit whose array is far over budget.area",
     "noise_max        = 100e-6", "noise_max        = 1e-7"),
    ("area_1000",      "a budget.area below the array alone",
     "area           = 20000", "area           = 1000"),
    ("weight_twice",   "design.weight given twice",
     "leak    = 0.125          # CL/C", "leak    = 0.125          # CL/C\nweight  = 0.25"),
    ("leak_0",         "design.leak of 0, no leak capacitor",
     "leak    = 0.125", "leak    = 0"),
]

BANNER = "# membrane.toml  Membrane integrator of the 1 MHz neuron"

for name, description, old, new in CASES:
    text = SOURCE.read_text()
    assert text.count(old) == 1 and text.count(BANNER) == 1, name
    text = text.replace(BANNER, f"# {name}.toml  Refused: {description}\n"
                                f"# written by write_refusals.py from specs/membrane.toml")
    (HERE / f"{name}.toml").write_text(text.replace(old, new))
