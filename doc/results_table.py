"""Results table for the README and datasheet, from a sign-off run's spec/values.csv files.

python3 doc/results_table.py signoff/pll.toml signoff/vco.toml -- build/signoff/pll/spec/values.csv build/signoff/vco/spec/values.csv
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt_27c_1v80", "ss_125c_1v71", "ff_m40c_1v89"]

# Where each bench's figures come from
SOURCES = {
    "ring": "extracted ring",
    "osc": "extracted ring",
    "band_hold": "extracted ring",
    "pump": "schematic",
    "ota": "schematic",
    "replica": "schematic",
    "pump_step": "schematic (PFD, pump and filter)",
    "mux": "schematic",
    "model": "model",
    "logic": "logic bench",
    "supply": "extracted ring and schematics, model's loop",
    "power": "extracted ring and schematics",
    "flow": "routed logic, slow and fast Liberty",
}
LOOP_SOURCES = {
    "lock_phase": "settling run",
    "lock_phase_tt": "settling run",
    "lock_freq_tt": "settling run",
    "lock_freq": "settling run",
    "model_match": "model against settling run",
    "ten_cycle_count": "ten transistor cycles",
    "ten_cycle_charge": "ten transistor cycles",
}


def rows_of(config):
    """Spec rows of a configuration and its includes, in file order, marking the project's own."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += [dict(row, own=False) for row in tomllib.loads(Path(data["include"]).read_text()).get("spec", [])]
    rows += [dict(row, own=True) for row in data.get("spec", [])]
    return rows


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") and row["unit"] != "%" else row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f">= {number(row['min'])}{unit}"
    else:
        text = f"<= {number(row['max'])}{unit}"
    notes = []
    if row.get("corners") == ["tt_27c_1v80"]:
        notes.append("tt")
    if row.get("stretch"):
        notes.append("stretch")
    if row["own"]:
        notes.append("own")
    return text + (f" ({', '.join(notes)})" if notes else "")


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


split = sys.argv.index("--")
configs, tables = sys.argv[1:split], sys.argv[split + 1:]
if not configs or not tables:
    sys.exit(__doc__)

# row -> corner -> temperature -> values
found = {}
for table in tables:
    with open(table) as handle:
        for record in csv.DictReader(handle):
            corner, *rest = record["where"].split()
            temp = next((word[5:].rstrip(",") for word in rest if word.startswith("temp=")), "")
            found.setdefault(record["row"], {}).setdefault(corner, {}).setdefault(temp, []).append(float(record["value"]))

print("| row | limit | " + " | ".join(CORNERS) + " | from |")
print("|---|---|" + "---|" * len(CORNERS) + "---|")
missing = []
for config in configs:
    for row in rows_of(config):
        name = row["name"]
        if name not in found:
            missing.append(name)
            continue
        cells = []
        for corner in CORNERS:
            temps = found[name].get(corner, {}) if corner in row.get("corners", CORNERS) else {}
            parts = [number(worst(row, values)) + (f" ({temp} C)" if temp else "") for temp, values in sorted(temps.items(), key=lambda item: float(item[0] or 0))]
            cells.append(" / ".join(parts))
        bench = row["figure"].split(".")[0]
        source = LOOP_SOURCES.get(name) if bench == "loop" else SOURCES.get(bench, bench)
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
if missing:
    print("\nNo figure in these runs: " + ", ".join(missing) + ".")
