# =============================================================================
# top_level.py              Maglo top level in its command-bench fixture
# =============================================================================
import os
from pathlib import Path

from spice_run import RunError

TARGETS = {0: 0.85, 1: 0.75}
CODES = range(8)
NOMINAL_LOAD = 5e-3

# One thread an ngspice run: ngspice takes two by default, and signoff
# already runs the benches side by side on every core.
ONE_THREAD = ".option num_threads=1\n"

ROOT = Path(__file__).resolve().parent.parent


class RangeError(RunError):
    """An output range that the top level does not have."""


def output_range(environment):
    """The output range from SIGNOFF_RANGE, 0 when it is not set."""
    text = environment.get("SIGNOFF_RANGE", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in TARGETS:
        raise RangeError(f"SIGNOFF_RANGE is {text!r}, and the output range is 0 or 1")
    return int(value)


def trim_sources(code, supply):
    """The trim bits of a code through 1 kOhm, each at the supply or at ground."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "".join(f"VT{bit}    TRIMS{bit}  0       {supply if level else 0}\nRT{bit}    TRIMS{bit}  TRIM{bit}   1k\n"
                   for bit, level in enumerate(bits))


def range_source(selected, supply):
    """RANGE through 1 kOhm, at the supply for range 1."""
    return f"VRNG   RANGES  0       {supply if selected else 0}\nRRNG   RANGES  RANGE   1k\n"


def fixture(header, netlist, title, supply, controls, load):
    """The top level in the analog mode with its references, test load off and flag loads, the trim, range and load lines given."""
    top = (ROOT / "ip/maglo.sp").read_text()
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f"""{title}
{ONE_THREAD}.include "{header}"
.include "{netlist}"
.include "{kit}"
{top}
VIN    VIN     0       {supply}   ac 1
VREFS  VREFS   0       0.7
RREF   VREFS   VREF    2k
IBIAS  VIN     IBIAS   10u
RBIAS  VIN     IBIAS   10meg
{controls}RTL0   TL0     0       1k
RTL1   TL1     0       1k
XLUV   UVN     UV      VIN     0       sg13g2_inv_1
XLOV   OVN     OV      VIN     0       sg13g2_inv_1
.include "{ROOT / 'benches/active.sp'}"
{load}XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo
"""


def circuit(header, netlist, title, supply="1.2", code=4, selected=0, load_resistance=None):
    """The top level at one trim code and range into a resistive load, VIN carrying the AC source of a noise run."""
    if load_resistance is None:
        load_resistance = TARGETS[selected] / NOMINAL_LOAD
    controls = trim_sources(code, supply) + range_source(selected, supply)
    return fixture(header, netlist, title, supply, controls, f"RLOAD  VOUT    0       {load_resistance:g}\n")
