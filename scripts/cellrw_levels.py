"""cellrw with the critical cell holding 1 from measured levels, writing 0 first, in 40 samples at ss.

The levels of a1, a2 and db are those of the lowest a1 of a stored 1 in two runs at each end of the
ss corner: right after the last refresh of the retention bench's five-interval hold (a long-held
word), and after the overlap bench's read of word 15 that an rfa pulse meets.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "cellrw_levels"

# (db, a1, a2) in volts, typed in from the runs named in the design notes (Refresh, Write margin from
# held levels)
LEVELS = {
    ("held", -40): (0.0, 0.4165, -0.0708),
    ("held", 85): (0.0, 0.3582, -0.0764),
    ("rfa_read", -40): (0.0, 0.5693, -0.0714),
    ("rfa_read", 85): (0.0, 0.4728, -0.0685),
}

ROW = re.compile(r"^row rw_mismatch.*$", re.M)


def deck(text, db, a1, a2):
    """The cellrw deck with its critical cell holding 1 at the given levels and the data inverted."""
    replacements = [
        ("Vdin din_source 0 PULSE(0 {vdd} 8n", "Vdin din_source 0 PULSE({vdd} 0 8n"),
        (".ic v(xcolumn.xcell15.d)=0 v(xcolumn.xcell15.db)={vdd} v(xcolumn.xcell15.a1)={vdd} "
         "v(xcolumn.xcell15.a2)={vdd}",
         f".ic v(xcolumn.xcell15.d)={{vdd}} v(xcolumn.xcell15.db)={db} v(xcolumn.xcell15.a1)={a1} "
         f"v(xcolumn.xcell15.a2)={a2} v(xcolumn.xcell15.x)=0 v(xcolumn.xcell15.n9)=0"),
        (".ic v(xcolumn.xsense.q)=0 v(xcolumn.xsense.q_n)={vdd} v(dout)=0",
         ".ic v(xcolumn.xsense.q)={vdd} v(xcolumn.xsense.q_n)=0 v(dout)={vdd}"),
        ("1000*min(bl_1a-blb_1a, bl_1b-blb_1b)", "1000*min(blb_1a-bl_1a, blb_1b-bl_1b)"),
        ("1000*min(blb_0a-bl_0a, blb_0b-bl_0b)", "1000*min(bl_0a-blb_0a, bl_0b-blb_0b)"),
        ("'(1-sgn(dout_1a-vdd/2))/2 + (1+sgn(dout_0a-vdd/2))/2 + (1-sgn(dout_1b-vdd/2))/2 + "
         "(1+sgn(dout_0b-vdd/2))/2'",
         "'(1+sgn(dout_1a-vdd/2))/2 + (1-sgn(dout_0a-vdd/2))/2 + (1+sgn(dout_1b-vdd/2))/2 + "
         "(1-sgn(dout_0b-vdd/2))/2'"),
    ]
    for old, new in replacements:
        if old not in text:
            raise ValueError(f"cellrw deck has no line with {old!r}")
        text = text.replace(old, new)
    title = "cellrw from held levels, the critical cell holding 1 and writing 0 first\n"
    title += "* each read expects the inverse of the value its measure is named after\n"
    return title + text.split("\n", 1)[1]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    source = (ROOT / "benches" / "cellrw.sp").read_text()
    status = 0
    for (case, temp), (db, a1, a2) in LEVELS.items():
        path = FOLDER / f"{case}_{temp}.sp"
        path.write_text(deck(source, db, a1, a2))
        out = FOLDER / f"out_{case}_{temp}"
        done = subprocess.run(["signoff", "sim", "signoff/loftra.toml", "cellrw", "-D",
                               f"cellrw_deck={path.relative_to(ROOT)}", "--corner", "ss", "--at",
                               f"temp={temp}", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        (FOLDER / f"{case}_{temp}.log").write_text(done.stdout + done.stderr)
        rows = ROW.findall(done.stdout)
        if done.returncode != 0 or not rows:
            print(f"{case} {temp} C: the run failed (exit {done.returncode}), see {FOLDER / f'{case}_{temp}.log'}")
            status = 1
            continue
        for row in rows:
            print(f"{case} {temp} C, db {db} a1 {a1} a2 {a2}: {row}")
    return status


if __name__ == "__main__":
    sys.exit(main())
