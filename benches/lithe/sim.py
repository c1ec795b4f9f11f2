"""Deck assembly and ngspice runs for the command benches."""
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Control lines of lithe_analog in port order, each followed by its complement
LINES = ["bgen", "s1", "s2", "g", "sel1", "sel2", "en",
         "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "oscen"]


def complement(line):
    """The name of a control line's complement: trim0 takes trimb0, every other line a b."""
    return line.replace("trim", "trimb") if line.startswith("trim") else line + "b"


def control_ports():
    ports = []
    for line in LINES:
        ports += [line, complement(line)]
    return ports


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"error: {missing} is not set; run this bench under signoff")
        # signoff keeps the command's output in its log as it runs, so progress shows there
        sys.stdout.reconfigure(line_buffering=True)
        self.folder.mkdir(parents=True, exist_ok=True)
        # With the sequencer's code models in a deck, ngspice cuts trtol to 1, and every edge
        # of the internal timer then cost 200 to 350 time points of the whole circuit (35 to
        # 40 minutes a run). The analog default of 7 is kept, as the other decks have it.
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"]
        init += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def header_at(self, temp):
        """The corner's header with its temperature replaced."""
        text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", self.header)
        if count != 1:
            raise MeasureError("the corner header has no single .temp line")
        return text

    def deck(self, title, body, temp=None):
        header = self.header if temp is None else self.header_at(temp)
        analog = (ROOT / "spice/lithe_analog.sp").read_text()
        return "\n".join([f"* {title}", header, self.netlist, analog, body, ".end", ""])

    def run(self, name, text, show=None):
        """Run one deck in the corner's folder and return its standard output; a failed run
        raises. Output lines that match the pattern show are printed as they come."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        notes = self.folder / f"{name}.err"
        deck.write_text(text)
        # ngspice's notes go to stderr and would split the lines that a bench parses.
        # stdbuf keeps ngspice's own output line by line, so a long search shows as it runs.
        with open(log, "w") as output, open(notes, "w") as errors:
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name],
                                       cwd=self.folder, stdout=subprocess.PIPE, stderr=errors,
                                       text=True, errors="replace")
            for line in process.stdout:
                output.write(line)
                if show and re.match(show, line):
                    print(line.rstrip())
            process.wait()
        result = log.read_text(errors="replace")
        checked = result + notes.read_text(errors="replace")
        if process.returncode != 0 or re.search(r"(?m)^Error|fatal|aborted", checked):
            raise MeasureError(f"ngspice failed on {deck}, see {log} and {notes}")
        return result
