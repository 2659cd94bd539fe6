# Trim decoder with an unknown PD

The first RTL of the decoder chose between power-down and the code with an `if`:

    if (pd) sel = '1;
    else    sel = 32'd1 << trim;

The reset test (bench `reset`, Icarus) brings the decoder up behind a model of the pin defaults and counts unknown outputs in every state where the pins decide them. With PD driven unknown and the TRIM pins open, the RTL showed code 16 with the other 31 taps at 0, because an `if` on x takes the `else` branch. The synthesised netlist in the same state gave x on those 31 taps. The RTL was optimistic, and a system bench built on it would have missed a tap that the silicon leaves undecided. The test counted 31 such optimistic outputs on the RTL and none on the gates.

## Fix

PD is now ORed into every tap, `sel = (32'd1 << trim) | {32{pd}}`, so an unknown PD reaches each tap whose code bit does not already turn it on, as in the gates. Yosys maps both forms to the same netlist (the netlists were compared and are the same), so the whole-circuit benches are unchanged.

## Checks

- The reset test runs every state on the RTL and on Yosys's gate netlist and fails on any tap that reads known where the pins leave it undecided, as well as on any unknown where they decide it.
- The flow script runs both Icarus benches on the routed netlist as well.
- Power-down must dominate an unknown trim: with PD asserted and TRIM driven x, every tap reads 1 on both views.

## Planted fault and the routed build

The planted decoder fault (a ladder counted from the wrong end) first rebuilt with `make decoder`. That target runs the flow, and the flow script runs both Icarus benches on the routed netlist and stops on a failure, so the fault's build failed and sign-off counted it as no catch (clean-clone CI run of 5593ea8). The fault now rebuilds only Yosys's netlist, which the `logic` bench reads, and the bench fails it with 766 failed checks (run of ae834d6).
