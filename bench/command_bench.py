"""What signoff hands a command bench, and the ngspice start-up file that the bench's runs share."""

import os
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment():
    """The run folder, signoff's header and netlist, the corner's supply and the kit; a KeyError names what is missing."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"]
    return folder, header, netlist, vdd, Path(os.environ["PDK_ROOT"])


def write_spiceinit(folder, kit):
    models = kit / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {models / name}" for name in OSDI)]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
