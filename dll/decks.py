"""Decks around the DLL core, shared by the line, loop and hop benches."""

from dataclasses import dataclass, field

from . import sim

# Ladder fractions of vdd
X_LO, X_HI = 0.50 / 1.2, 0.70 / 1.2

PORTS_CORE = ("ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n "
              "ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n "
              + " ".join(f"l{lane}{name}_{side}" for lane in range(4) for name in ("e0", "e1", "o0", "o1")
                         for side in "pn")
              + " clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss")

PORTS_TOP = ("ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n "
             "ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n "
             + " ".join(f"c{lane}{bit}" for lane in range(4) for bit in range(7))
             + " lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n"
             + " clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss")

# Waveforms every run keeps: eight phases, the feedback buffer and vctrl
PHASES = ["v(ph0_p)", "v(ph0_n)", "v(ph1_p)", "v(ph1_n)", "v(ph2_p)", "v(ph2_n)", "v(ph3_p)", "v(ph3_n)",
          "v(xdll.ph4_p)", "v(xdll.ph4_n)", "v(vctrl)"]


def window(vdd, x):
    """vctrl at a point x of the control window."""
    return vdd * (X_LO + x * (X_HI - X_LO))


@dataclass
class Deck:
    """A transient deck around dll_core or dll_top, with bench sources only at its ports."""

    corner: sim.Corner
    fclk: float
    stop: float
    top: str = "core"
    step: float = 0.0
    sources: dict = field(default_factory=dict)
    initial: dict = field(default_factory=dict)
    saves: list = field(default_factory=lambda: list(PHASES))
    extra: list = field(default_factory=list)
    control: list = field(default_factory=list)
    blocks: str = None

    def text(self, title, wave_file):
        corner = self.corner
        period = 1.0 / self.fclk
        step = self.step or period / 100
        edge = 30e-12 / 0.8
        lines = [f"* {title}", *sim.header_lines(corner), ".option warn=1", ".param SWSOA=1",
                 *sim.netlist_lines(self.blocks), f'.include "{sim.ROOT / "spice" / "dll_top.sp"}"',
                 f'.include "{sim.STDCELLS.replace("$PDK_ROOT", sim.os.environ.get("PDK_ROOT", "/opt/pdk"))}"',
                 "", "* supplies and bias reference",
                 f"vcml vcml 0 {corner.vcml}", f"vdd vdd 0 {corner.vdd}", "iiref vdd iref 50u",
                 "", "* forwarded clock, 50 ohm each side, 30 ps edges",
                 f"vckp ckp_s 0 pulse({corner.vcml} {corner.vcml - 0.6} {period / 2} {edge} {edge} "
                 f"{period / 2 - edge} {period})",
                 f"vckn ckn_s 0 pulse({corner.vcml - 0.6} {corner.vcml} {period / 2} {edge} {edge} "
                 f"{period / 2 - edge} {period})",
                 "rckp ckp_s ck_p 50", "rckn ckn_s ck_n 50", "", "* controller outputs"]
        levels = {"band0": 0, "band1": 0, "pd_en": 0, "pd_hold": 0, "preset_up": 0, "preset_dn": 0,
                  "rst_n": corner.vdd} | self.sources
        # Drop a source where a bench drives the port through logic of its own
        lines += [f"v{name} {name} 0 {value}" for name, value in levels.items() if value is not None]
        ports = (PORTS_CORE if self.top == "core" else PORTS_TOP).rsplit(" ", 1)[0] + " 0"
        lines += ["", f"xdll {ports} dll_core" if self.top == "core" else f"xdll {ports} dll_top"]
        lines += self.extra
        if self.initial:
            lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in self.initial.items()))
        lines += ["", ".options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5",
                  ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  f"tran {step:.4g} {self.stop:.6g} 0 {step:.4g}",
                  f"wrdata {wave_file} {' '.join(self.saves)}", *self.control, "quit", ".endc", ".end", ""]
        return "\n".join(lines)


def pwl(points):
    """A PWL source text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(levels, hold, edge=100e-12):
    """Points of a staircase that holds each level for hold seconds, with edges of the given time."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * hold
        points += [(start, levels[index - 1]), (start + edge, levels[index])]
    return points
