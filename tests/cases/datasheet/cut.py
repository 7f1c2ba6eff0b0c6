"""Generator of this datasheet case, cut from the report folder of a signoff run"""

import csv
import io
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

# Usage: .venv/bin/python tests/cases/datasheet/cut.py REPORT_FOLDER, from the repository root

TILE = "gm1_z1_tile"
HERE = Path(__file__).resolve().parent
LIMITS = Path("signoff/gm1_z1_tile.limits.toml")
CONFIG = Path("signoff/gm1_z1_tile.toml")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*\S+\s*$")
SIDES = ("_lower", "_upper")

source = Path(sys.argv[1])
rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
benches = {bench["name"] for bench in tomllib.loads(CONFIG.read_text())["bench"]}

# Keep the rows of the limits file, and of each mismatch row its first and its worst sample
print(f"cut: reading {source}")
with open(source / "spec" / "values.csv", newline="") as handle:
    records = [record for record in csv.DictReader(handle) if record["row"] in rows]
kept = []
for name, row in rows.items():
    found = [record for record in records if record["row"] == name]
    if row.get("samples") and found:
        pick = min if "min" in row else max
        worst = pick(found, key=lambda record: float(record["value"]))
        found = [found[0]] + ([worst] if worst is not found[0] else [])
    kept += found

# Write the values, and of each kept run the lines of the rows' figures and their sides
shutil.rmtree(HERE / "spec", ignore_errors=True)
(HERE / "spec").mkdir()
text = io.StringIO()
writer = csv.DictWriter(text, fieldnames=["row", "where", "value", "unit", "netlist"], lineterminator="\n")
writer.writeheader()
writer.writerows(kept)
(HERE / "spec" / "values.csv").write_text(text.getvalue())
for record in kept:
    bench = rows[record["row"]]["figure"].split(".")[0]
    if bench not in benches:
        continue
    point = re.sub(r"[ =]", "_", record["where"])
    log = source / "spec" / bench / point / "command.log"
    figures = {row["figure"].split(".")[1] for row in rows.values() if row["figure"].startswith(f"{bench}.")}
    lines = []
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).removesuffix(SIDES[0]).removesuffix(SIDES[1]) in figures:
            lines.append(line)
    target = HERE / "spec" / bench / point / "command.log"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("# cut by tests/cases/datasheet/cut.py\n" + "\n".join(lines) + "\n")

# Keep the report's sections that the datasheet reads
report = json.loads((source / "report.json").read_text())
spec = report["checks"]["spec"]
report["figures"] = {name: value for name, value in report["figures"].items()
                     if name.endswith(".area_um2") or name.removeprefix("spec.") in rows}
report["checks"] = {
    "spec": {"status": spec["status"], "items": [item for item in spec["items"] if item["name"] in rows],
             "notes": [note for note in spec["notes"]
                       if any(note.startswith(f"stretch row {name},") for name in rows)]},
    "pex": {key: report["checks"]["pex"][key] for key in ("status", "items", "notes")},
}
report["inputs"] = {name: digest for name, digest in report["inputs"].items() if TILE in name}
(HERE / "report.json").write_text(json.dumps(report, indent=1) + "\n")
print(f"cut: wrote {len(kept)} values into {HERE}")
