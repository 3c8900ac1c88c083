"""Kit model header for our own ngspice runs outside signoff (sizing sweeps, block work)."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "agas.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(corner):
    """Return the .include and .param lines of one corner of the limits file."""
    table = corners()
    if corner not in table:
        raise SystemExit(f"unknown corner {corner!r}, expected one of {sorted(table)}")
    c = table[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not pdk.is_dir():
        raise SystemExit(f"no sky130A combined models under {pdk}")
    process, res, cap = c["process"], c.get("res", "nom"), c.get("cap", "nom")
    lines = [
        f"* kit header, corner {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {pdk}/continuous/parameters_fet_{process}.spice",
        f".include {pdk}/continuous/parameters_res_{res}.spice",
        f".include {pdk}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {pdk}/continuous/models_{part}.spice")
    lines += [
        f".include {pdk}/corners/{process}.spice",
        f".include {pdk}/corners/{process}/specialized_cells.spice",
        f".include {pdk}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".include {pdk}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 scripts/kit.py CORNER")
    sys.stdout.write(header(sys.argv[1]))
