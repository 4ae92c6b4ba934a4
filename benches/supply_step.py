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

# Step: 50 mV on a 1 ns edge at 40 ns, then 300 ns of record
# With en high from the start, the bias and the varactor gates still settle after the start kick and move the output
# by about 9 MHz over the record, most of it within 250 ns (reference runs of the CI on commit c02d3db), so the post
# script takes the deviation as the difference of the two runs, cycle by cycle. The reference run's flat PWL puts the
# same breakpoints in both runs, so their time steps agree up to the step. The stop lies 3 ps off the 10 ps grid, as
# in lo.
RISE = 50e-3
EDGE = 1e-9
BEFORE = 40e-9
AFTER = 300.003e-9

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
tran 10p {stop} 0 10p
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
