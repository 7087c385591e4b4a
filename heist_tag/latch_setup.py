import math

from heist_tag.measure import UNSURE_FRACTION, MeasureError, periphery_includes, run_deck

CODE = 7                    # mid-range, the strobe edges do not depend on it
START_NS = 0.6
ARRAY_LATCHES = 16
REPLICA_LATCHES = 2
STROBE_WIRE_FF = 8.0        # as the core's strobe wire
FML_WIRE_FF = 5.3
SML_WIRE_FF = 4.8
LIFT = 0.55                 # a miss lifts SML0 near the two-segment balance
LIFT_PS = 50
EARLY_NS = 1.0              # first SML lift before the strobe, must latch a miss
LATE_NS = 0.4               # last SML lift after the strobe, must keep the match
READ_NS = 1.2               # outputs are read this long after the strobe
STEPS = 10                  # halvings of the 1.4 ns window, about 1.4 ps apart
RESOLUTION_PS = 2.0
LATCHES = {"array": ("a", "stb"), "replica": ("r", "stbr")}


def deck(header, netlist):
    """A search at a fixed code: ht_dline drives STB into sixteen latches and the strobe wire and STBR
    into two, and one latch on each strobe sits behind its own spine. The control block bisects the
    SML lift of both latches at once and echoes one probe line per transient."""
    lines = ["* sense latch setup against the delay line's strobes", f".include {header}", f".include {netlist}",
             *periphery_includes(), ".param shift_a=100n shift_r=100n", "vdd vdd 0 {vdd}"]

    # PHASES
    lines += ["vpre pre_n 0 pwl(0 0 0.3n 0 0.4n {vdd})", "vrst smlrst 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)",
              f"vstart start 0 pwl(0 0 {START_NS:g}n 0 {START_NS + 0.1:g}n {{vdd}})", "vlatg latg 0 0"]
    lines += [f"vcode{bit} code{bit} 0 {{{CODE >> bit & 1}*vdd}}" for bit in range(4)]

    # DELAY LINE
    lines += ["xdl start code0 code1 code2 code3 latg stb stbr vdd 0 ht_dline", f"cstb stb 0 {STROBE_WIRE_FF:g}f"]

    # LATCHES UNDER TEST
    for tag, strobe in LATCHES.values():
        lines += [f"vsml_{tag} sml_src_{tag} 0 pwl(0 0 {{shift_{tag}}} 0 {{shift_{tag}+{LIFT_PS}p}} {{{LIFT}*vdd}})",
                  f"rsml_{tag} sml_src_{tag} sml0_{tag} 1k", f"csml_{tag} sml0_{tag} 0 {SML_WIRE_FF:g}f",
                  f"xsp_{tag} vdd sml0_{tag} 0 fml_{tag} pre_n smlrst vdd vdd 0 ht_spine",
                  f"xf_{tag} fml_{tag} {strobe} match_{tag} pre_n vdd 0 ht_fml", f"cfml_{tag} fml_{tag} 0 {FML_WIRE_FF:g}f"]

    # OTHER LATCHES
    # Their final lines only precharge, so they keep a match.
    others = [(f"o{k}", "stb", 20) for k in range(1, ARRAY_LATCHES)]
    others += [(f"q{k}", "stbr", 2) for k in range(1, REPLICA_LATCHES)]
    for name, strobe, load in others:
        lines += [f"xf_{name} fml_{name} {strobe} match_{name} pre_n vdd 0 ht_fml", f"cfml_{name} fml_{name} 0 {FML_WIRE_FF:g}f",
                  f"cmatch_{name} match_{name} 0 {load}f"]
    lines += ["cmatch_a match_a 0 20f", "cmatch_r match_r 0 2f"]
    names = ["a", "r"] + [name for name, _, _ in others]
    lines.append(".ic " + " ".join(f"v(xf_{name}.state)={{vdd}} v(xf_{name}.state_n)=0" for name in names))

    lines += control(), ".end"
    return "\n".join(lines) + "\n"


def control():
    probe = ("echo \"probe $&shift_a $&cross_a $&strobe_a $&level_a $&shift_r $&cross_r $&strobe_r $&level_r\"")
    return f"""
.control
save v(vdd) v(stb) v(stbr) v(fml_a) v(fml_r) v(match_a) v(match_r)
* Loop state is made before the first transient, so that every later plot sees it. No vector may take
* a node's name (fml_a), or it would replace that node's waveform.
let half = 0
let sure = 0
let low = 0
let shift_a = 100e-9
let shift_r = 100e-9
let stop = 0
let step = 0
let lo_a = 0
let hi_a = 0
let lo_r = 0
let hi_r = 0
let read_a = 0
let read_r = 0
let level_a = 0
let level_r = 0
let cross_a = 0
let cross_r = 0
let strobe_a = 0
let strobe_r = 0

* STROBES ALONE
tran 10p {START_NS + 6:g}n
let half = 0.5 * v(vdd)[0]
let sure = {0.5 - UNSURE_FRACTION:g} * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
meas tran strobe_a when v(stb)=half rise=1
meas tran strobe_r when v(stbr)=half rise=1
let level_a = v(match_a)[length(v(match_a)) - 1]
let level_r = v(match_r)[length(v(match_r)) - 1]
{probe}
let stop = max(strobe_a, strobe_r) + {READ_NS + 0.2:g}e-9
let lo_a = strobe_a - {EARLY_NS:g}e-9
let hi_a = strobe_a + {LATE_NS:g}e-9
let lo_r = strobe_r - {EARLY_NS:g}e-9
let hi_r = strobe_r + {LATE_NS:g}e-9

* BRACKET, THEN BISECTION
while step lt {STEPS + 2}
  if step eq 0
    let shift_a = lo_a
    let shift_r = lo_r
  else
    if step eq 1
      let shift_a = hi_a
      let shift_r = hi_r
    else
      let shift_a = (lo_a + hi_a) / 2
      let shift_r = (lo_r + hi_r) / 2
    end
  end
  alterparam shift_a = $&shift_a
  alterparam shift_r = $&shift_r
  reset
  tran 10p $&stop
  let cross_a = 0
  let cross_r = 0
  let strobe_a = 0
  let strobe_r = 0
  meas tran cross_a when v(fml_a)=low fall=1
  meas tran cross_r when v(fml_r)=low fall=1
  meas tran strobe_a when v(stb)=half rise=1
  meas tran strobe_r when v(stbr)=half rise=1
  let read_a = strobe_a + {READ_NS:g}e-9
  let read_r = strobe_r + {READ_NS:g}e-9
  meas tran level_a find v(match_a) at=$&read_a
  meas tran level_r find v(match_r) at=$&read_r
  {probe}
  if step gt 1
    if level_a lt sure
      let lo_a = shift_a
    else
      let hi_a = shift_a
    end
    if level_r lt sure
      let lo_r = shift_r
    else
      let hi_r = shift_r
    end
  end
  let step = step + 1
end
echo "probes done"
rusage time
.endc"""


def parse_probes(text):
    """The probe lines of a log as a list of dicts of floats, one for each latch and transient."""
    probes = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "probe":
            continue
        if len(words) != 9:
            raise MeasureError(f"a probe line has {len(words) - 1} values, not 8: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"a probe line holds a value that is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"a probe line holds a value that is not finite: {line.strip()}")
        for offset, name in ((0, "array"), (4, "replica")):
            shift, fml, strobe, level = values[offset:offset + 4]
            probes.append({"latch": name, "shift": shift, "fml": fml, "strobe": strobe, "level": level})
    if "probes done" not in text:
        raise MeasureError("the bisection did not finish")
    return probes


def boundary(probes, vdd):
    """Setup time in ps from one latch's probes: the strobe's midpoint less the FML's 0.2 VDD crossing,
    halfway between the latest passing and the earliest failing probe. The first probe (no miss) only
    gives the strobe. A probe passes when the output reads low. One still within 10 % of VDD of mid-rail
    at the read time has not captured the miss, so it fails, as it does in the deck's own bisection; a
    latch caught that close to its boundary can take longer than the read time to resolve."""
    if len(probes) < 3:
        raise MeasureError(f"{len(probes)} probes, where the strobe, a bracket and a bisection are expected")
    if probes[0]["level"] < 0.9 * vdd:
        raise MeasureError("the latch lost its match with no miss on its final line")
    passed, failed = [], []
    for probe in probes[1:]:
        if not probe["strobe"] > 0:
            raise MeasureError("the strobe did not rise in a probe")
        if not probe["fml"] > probe["shift"]:
            raise MeasureError(f"the final line did not fall through 0.2 VDD after its lift at {probe['shift']:.4e} s")
        captured = probe["level"] < vdd / 2 - UNSURE_FRACTION * vdd
        (passed if captured else failed).append(probe)
    if not passed or not failed:
        raise MeasureError("no boundary: every probe " + ("failed" if not passed else "passed"))
    latest_pass = max(passed, key=lambda probe: probe["fml"])
    earliest_fail = min(failed, key=lambda probe: probe["fml"])
    if latest_pass["fml"] >= earliest_fail["fml"]:
        raise MeasureError("a probe failed with its final line earlier than one that passed")
    gap = 1e12 * (earliest_fail["fml"] - latest_pass["fml"])
    if gap > RESOLUTION_PS:
        raise MeasureError(f"the bisection ended {gap:.1f} ps wide, over {RESOLUTION_PS:g} ps")
    return 1e12 * (latest_pass["strobe"] - latest_pass["fml"]) - gap / 2


def setups(text, vdd):
    probes = parse_probes(text)
    return {name: boundary([probe for probe in probes if probe["latch"] == name], vdd) for name in LATCHES}


def setup_ps(folder, header, netlist, vdd):
    return setups(run_deck(folder, "latch_setup", deck(header, netlist)), vdd)
