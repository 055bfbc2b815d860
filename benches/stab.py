"""Loop stability of the TIA and of the gm bias loop, by Tian's method with an AC probe."""

import re
import sys

from decal import spice, testbench

# loop breaks: cell, feedback lines whose output-side node moves to the probe, that node
BREAKS = {
    "tia": (("XRf", "XCf"), "out"),
    "gm": (("XRi", "XCzi"), "outi"),
}


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", netlist,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def broken(netlist, name):
    """The cell renamed NAME_open, with its feedback lines moved to an extra port brk."""
    lines, node = BREAKS[name]
    text = subcircuit(netlist, name).splitlines()
    head = text[0].split()
    text[0] = " ".join([".subckt", f"{name}_open"] + head[2:] + ["brk"])
    moved = 0
    for index, line in enumerate(text):
        words = line.split()
        if words and words[0] in lines:
            if node not in words[1:3]:
                raise spice.SimulationError(f"{words[0]} in {name} does not reach {node}")
            words[1:3] = ["brk" if word == node else word for word in words[1:3]]
            text[index] = " ".join(words)
            moved += 1
    if moved != len(lines):
        raise spice.SimulationError(f"{name}: {moved} of {len(lines)} feedback lines found")
    return "\n".join(text)


def deck(context):
    netlist = context["netlist"].read_text()
    return f"""DECAL loop stability, Tian probe
.include {context['header']}
.include {context['netlist']}
.include {spice.ROOT}/benches/lib/hybrid.spice
.option num_threads=1
{broken(netlist, 'tia')}
{broken(netlist, 'gm')}

Vdd vdd 0 {context['vdd']}
Ven en 0 {context['vdd']}
Vamp amp 0 0

* bridge with the PA idle
Xpa sp sn amp pa
Xh xa xt xo sp sn hybrid
Ropt xo 0 8
Rant xa 0 50

* receive path, the I half of gm and the VIP TIA opened at their feedback
Xgm xt rfi rfq en vdd 0 brkg gm_open
Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vdd 0 mixer
Xtip ifip vip en vdd 0 brkt tia_open
Xtin ifin vin en vdd 0 tia
Xtqp ifqp vqp en vdd 0 tia
Xtqn ifqn vqn en vdd 0 tia
{testbench.output_loads()}
Rloi loi 0 50
Rloib loib 0 50
Rloq loq 0 50
Rloqb loqb 0 50

* probes: series source from the driving node, current injected on the feedback side
Vprt brkt vip dc 0 ac 0
Iprt 0 brkt dc 0 ac 0
Vprg brkg rfi dc 0 ac 0
Iprg 0 brkg dc 0 ac 0

.control
set wr_singlescale
let worst = 1000
foreach loop t g
  alter vpr$loop acmag=1
  ac dec 40 1e4 2e10
  alter vpr$loop acmag=0
  set first = $curplot
  alter ipr$loop acmag=1
  ac dec 40 1e4 2e10
  alter ipr$loop acmag=0
  let v1 = {{$first}}.v(brk{{$loop}})
  let i1 = {{$first}}.vpr{{$loop}}#branch
  let v2 = v(brk{{$loop}})
  let i2 = vpr{{$loop}}#branch
  let x = 2*(i1*v2 - v1*i2) + v1 + i2
  let loopgain = x/(1 - x)
  let gain_db = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  let dc_db = gain_db[0]
  echo "loop $loop: gain at 10 kHz $&dc_db dB"
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase at=crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  echo "margin_$loop = $&margin at $&crossing_mhz MHz"
  if margin < worst
    let worst = margin
  end
end
let phase_margin_deg = worst
echo "phase_margin_deg = $&phase_margin_deg"
rusage all
.endc
.end
"""


def main():
    context = spice.signoff_context()
    log = spice.run(deck(context), context["folder"], "stab")
    margins = [spice.printed(log, f"margin_{loop}") for loop in ("t", "g")]
    print(f"tia_margin_deg = {margins[0]:.2f}")
    print(f"gm_bias_margin_deg = {margins[1]:.2f}")
    print(f"phase_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
