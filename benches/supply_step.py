#!/usr/bin/env python3
"""supply_step bench: the whole circuit with and without a 50 mV supply step."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from honquad import spice  # noqa: E402
import supply_step_post  # noqa: E402

# Step: 50 mV on a 1 ns edge at 40 ns, then 170 ns of record
# With en high from the start, the bias and the varactor gates still settle after the start kick and move the output
# by about 9 MHz over 340 ns, most of it within 250 ns (reference runs of the CI on commit c02d3db), so the post
# script takes the deviation as the difference of the two runs, cycle by cycle. The reference run's flat PWL puts the
# same breakpoints in both runs, so their time steps agree up to the step. The stop lies 3 ps off the step grid, as
# in lo.
# The peak landed 12.4, 16.8 and 14.5 ns after the step at tt, slow and fast, and the deviation then fell back to its
# settled value without another excursion (this bench with 300 ns after the step, at 10 ps at tt on commit 2a9757c and
# at 20 ps at slow and fast on the same commit with this step), so 170 ns after the step is enough.
RISE = 50e-3
EDGE = 1e-9
BEFORE = 40e-9
AFTER = 170.003e-9

# Saved vectors, the output and the bias nodes for the datasheet's plots
SAVED = "v(outp) v(outn) v(ti_p) v(ti_n) vdd v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) v(ct_i)"

DECK = """Honquad supply step, {name}
.include {header}
.include {netlist}
.include {root}/benches/whole.sp

* conditions
.param code=9 vtune=0.9 kick=1

* enables through 1 kohm
ven ens 0 {{vdd}}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.control
save {saved}
let supply = @vdd[dc]
let high = supply + {rise}
alter @vdd[pwl] = [ 0 $&supply {before} $&supply {top} $&high ]
echo "supply: $&supply V to $&high V from {before} s"
* A 20 ps step is enough, because the deviation compares two runs at the same step, so each run's own step error
* cancels. After the step the two waveforms slide against the step grid at different rates, which leaves up to 0.3 MHz
* of cycle-by-cycle scatter in the deviation, and the peak picks it up, so the figure errs high. The peak read 1.175,
* 1.257 and 0.873 MHz at tt, slow and fast, against 1.013 MHz at 10 ps at tt on commit 2a9757c and 1.21 and 0.81 MHz
* at slow and fast (clean-clone CI on commit c7b0b7d, same circuit). Averaged over 25 estimates, the tt peak read
* 0.970 MHz at 20 ps and 0.966 MHz at 10 ps.
tran 20p {stop} 0 20p
linearize {saved}
write {raw} {saved}
.endc
.end
"""


def simulate(workdir, name, rise, header, netlist):
    """Write one run's deck and run ngspice on it to its end."""
    deck = workdir / f"{name}.sp"
    deck.write_text(DECK.format(name=name, header=header, netlist=netlist, root=ROOT, saved=SAVED, rise=f"{rise:g}",
                                before=f"{BEFORE:g}", top=f"{BEFORE + EDGE:g}", stop=f"{BEFORE + EDGE + AFTER:g}",
                                raw=f"{name}.raw"))
    run = spice.Run(deck, written=f"{name}.raw")
    try:
        return run.finish()
    finally:
        run.stop()


def main():
    try:
        workdir = Path(spice.environment("SIGNOFF_DIR"))
        header = spice.environment("SIGNOFF_HEADER")
        netlist = spice.environment("SIGNOFF_NETLIST")
        spice.check_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        print(f"supply_step bench at corner {corner}, {spice.environment('SIGNOFF_VDD')} V", flush=True)

        # Run the reference, then the step
        # Sign-off gives the bench one core, so the two runs go one after the other.
        for name, rise in ((supply_step_post.REFERENCE_FILE, 0.0), (supply_step_post.RAW_FILE, RISE)):
            print(f"running {name}", flush=True)
            simulate(workdir, Path(name).stem, rise, header, netlist)
    except (spice.SpiceError, OSError) as failure:
        print(f"supply_step: error: {failure}", file=sys.stderr)
        return 1

    # Compare them
    return supply_step_post.main([])


if __name__ == "__main__":
    sys.exit(main())
