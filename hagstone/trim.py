"""Comparator offset trim search and its residue"""

import re
from pathlib import Path

import numpy as np

from hagstone import blocks

SEEDS = 30
WORD_BITS = 7
# Search the residue within +-0.8 mV in 0.1 mV bins, and again over +-3.2 mV if it lands at an edge
RESIDUE_RANGES_V = ((0.0008, 4), (0.0032, 6))
MISMATCH_SECTIONS = r"(mos_\w+|res_\w+|cap_\w+|hbt_\w+)"


class TrimError(RuntimeError):
    """A trim run that failed or printed nothing to read."""


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections swapped in and the seed set.

    The header that signoff gives a command bench loads the corner without mismatch, so the kit's
    MOS, resistor, capacitor and HBT sections are swapped for their _mismatch twins, as signoff's own
    sampled runs load them.
    """
    lines = text.splitlines()
    out, swapped, seeded = [], set(), False
    for line in lines:
        match = re.match(r"^\.lib\s+(\S+)\s+" + MISMATCH_SECTIONS + r"\s*$", line, flags=re.IGNORECASE)
        if match:
            library, section = match.groups()
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            swapped.add(Path(library).name)
            line = f".lib {library} {section}"
        elif re.match(r"^\.option\s+seed\s*=", line, flags=re.IGNORECASE):
            line = f".option seed={seed}"
            seeded = True
        out.append(line)
    if "cornerMOSlv.lib" not in swapped:
        raise TrimError("the header loads no sg13_lv MOS corner to swap for its mismatch section")
    if not seeded:
        out.append(f".option seed={seed}")
    return "\n".join(out) + "\n"


def seed_deck(header, netlist, seed):
    """The deck of one seed: the controller's 7-step search, then the residue at the searched word."""
    residue = "\n".join(
        f"let residue_range_{index}={span}\nlet residue_steps_{index}={steps}"
        for index, (span, steps) in enumerate(RESIDUE_RANGES_V))
    alters = "\n".join(f"    if j = {bit}\n      alter vtrim{bit} dc = $&level\n    end" for bit in reversed(range(WORD_BITS)))
    return f"""* Comparator trim search, seed {seed}
{header}
.include {netlist}

* Run at reltol 1e-5 with a 1 ns step cap, where neighbouring trim words' offsets agreed to 0.01 mV
.option method=gear reltol=1e-5

* Hold the inputs at the converter's common mode
.param common = {{vcm + 0.11}}

* Supplies
VDD vdd 0 {{vdd}}

* Clock with 1 ns edges through 50 ohm, evaluating while low from 2 ns
VCLK clock_source 0 pulse({{vdd}} 0 2n 1n 1n 30.25n 62.5n)
RCLK clock_source clock 50

* Enable through the controller's output
VENABLE enable_source 0 {{vdd}}
RENABLE enable_source enable 2k

* Top plates, 1.9 pF each behind 1 kohm
VTP topp_source 0 pwl(0 {{common}})
VTN topn_source 0 pwl(0 {{common}})
RTP topp_source topp 1k
RTN topn_source topn 1k
XCTP topp 0 cap_cmim w=35.5u l=35.5u
XCTN topn 0 cap_cmim w=35.5u l=35.5u

* Comparator and its latch
XCOMP vdd 0 clock enable topp topn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 strongarm
XLATCH vdd 0 outn outp q qb sr_latch

* Trim word from the controller's flip-flops
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VTRIM4 trim4 0 dc 0
VTRIM5 trim5 0 dc 0
VTRIM6 trim6 0 dc 0

.control
* Keep the search state in the const plot, since every run opens a new plot
op
let common_op=v(topp_source)
let supply_op=v(vdd)
set common_value=$&common_op
set supply_value=$&supply_op
setplot const
let common=$common_value
let supply=$supply_value
{residue}

* Search the word in offset-binary form u = word + 64, from its top bit
* The controller takes the majority of 33 first decisions at each step. ngspice's devices are
* silent in transient, so those decisions are identical here and one decision stands for them.
alter @vtp[pwl] = [ 0 $&common ]
alter @vtn[pwl] = [ 0 $&common ]
let u=0
let k=6
while k >= 0
  let trial=u+2^k
  let rest=trial
  let j=6
  while j >= 0
    let level=0
    if rest >= 2^j
      let level=supply
      let rest=rest-2^j
    end
    if j = 6
      let level=supply-level
    end
{alters}
    let j=j-1
  end

  * Take the first decision after reset with INP = INN
  set latch_value=-1
  tran 1n 20n
  let q_end=-1
  meas tran q_end find v(q) at=19n
  set latch_value=$&q_end
  setplot const
  destroy all
  let latch=$latch_value
  if latch < 0
    echo "comparator_trim: latch output not measured in the search"
    quit 1
  end

  * Keep the bit unless the trimmed comparator sees INP lower (COMP = 0)
  let u=trial
  if latch < supply/2
    let u=trial-2^k
  end
  let trial_word=trial-64
  let decision=0
  if latch > supply/2
    let decision=1
  end
  echo "comparator_trim: step $&k word $&trial_word decision $&decision"
  let k=k-1
end
let trim_word=u-64

* Measure the residue at the searched word by the offset bench's search
* Each step decides a large input of the opposite sign first, as the decision before it does in
* the converter, and moves the input to the search level in reset. The latch is read at the end
* of the second. A positive residue means INP must be that much above INN for Q to go high.
let opposite=0.25
let pass=0
let done=0
while done = 0
  let range=residue_range_0
  let steps=residue_steps_0
  if pass = 1
    let range=residue_range_1
    let steps=residue_steps_1
  end
  let low=-range
  let high=range
  let n=0
  while n < steps
    let middle=(low+high)/2
    let plus=common+middle/2
    let minus=common-middle/2
    let before=opposite
    if middle >= 0
      let before=-opposite
    end
    let before_plus=common+before/2
    let before_minus=common-before/2
    alter @vtp[pwl] = [ 0 $&before_plus 35n $&before_plus 36n $&plus ]
    alter @vtn[pwl] = [ 0 $&before_minus 35n $&before_minus 36n $&minus ]
    set latch_value=-1
    tran 1n 95n
    let q_end=-1
    meas tran q_end find v(q) at=94n
    set latch_value=$&q_end
    setplot const
    destroy all
    let latch=$latch_value
    if latch < 0
      echo "comparator_trim: latch output not measured in the residue"
      quit 1
    end
    if latch > supply/2
      let high=middle
    else
      let low=middle
    end
    let n=n+1
  end
  let residue=(low+high)/2
  let edge=range-2*range/2^steps
  let done=1
  if (residue > edge) or (residue < -edge)
    let done=0
    let pass=pass+1
    if pass > 1
      let residue_mv=residue*1e3
      echo "comparator_trim: residue $&residue_mv mV at the edge of the search range"
      quit 1
    end
  end
end
let residual_mv=residue*1e3
print trim_word
print residual_mv
.endc
.end
"""


def printed(output, name, where):
    """The one value that a run printed as 'name = value'."""
    try:
        return blocks.printed(output, name, where)
    except blocks.BlockRunError as error:
        raise TrimError(str(error)) from None


def read_seed(output, where="seed"):
    """The searched word and the residue in mV that one seed's run printed."""
    word = printed(output, "trim_word", where)
    if word != int(word) or not -2**(WORD_BITS - 1) <= word < 2**(WORD_BITS - 1):
        raise TrimError(f"{where}: trim word {word} is not a {WORD_BITS}-bit signed word")
    residue = printed(output, "residual_mv", where)
    if abs(residue) > RESIDUE_RANGES_V[-1][0] * 1e3:
        raise TrimError(f"{where}: residue {residue} mV lies outside the search range")
    return int(word), residue


def residual_sigma(residues, count=SEEDS):
    """Sigma in mV of the residues of all seeds, which must number count."""
    values = np.asarray(residues, dtype=float)
    if values.ndim != 1 or len(values) != count:
        raise TrimError(f"expected {count} residues, found {values.size}")
    if not np.all(np.isfinite(values)):
        raise TrimError("a residue is not a number")
    return float(np.std(values, ddof=1))
