# moudet_ctrl design notes

Failures met while bringing up the controller RTL, its d_cosim subcircuit and its testbenches. Each entry gives the symptom, the cause and the fix.

## 1 Cosimulation image path in lower case

A smoke deck run by hand with ngspice, with the Icarus image in a folder whose name holds capitals, printed "Unable to open input file" for the image path written in lower case. The run then went on with every controller output held at 0, and only the failed measures showed it. ngspice lowers the case of the `sim_args` string of `d_cosim`. The subcircuit names the image as `$ROOT/build/rtl/moudet_ctrl.vvp`, and signoff links that file into its run folder under a lower-case name, so the case never reaches Icarus there. A deck run by hand must name the image by a path without capitals.

## 2 Standing test selection after a reset

The first run of the self-checking testbench (`make logic`) reported five failures of the check that `ready` rises once the loops are locked, all after an asynchronous reset taken with `test_sel` at 1. The reset clears the filtered selection code, so the standing selection is taken as a new one when the reset is released and `ready` stays low for the 50-cycle quiet time. The mux does switch on at that point, so the logic was kept. The testbench now counts a reset release with a non-zero `test_sel` as a selection change, two cycles late for the reset synchroniser.

## 3 Testbench blind spots

Thirteen single edits of the RTL (hold, lock and quiet counts, no dead cycle, no select filter, swapped selects, a single-flop enable synchroniser and others) were run against the testbench in a scratch copy. Two passed at first. The macro model locked only after the hold ended, so `ready` asserted during the hold could not be seen, and the window for the `bias_en` latency (one to three cycles) admitted a single-flop synchroniser. The model now locks a set time after `bias_en` rises, with one run whose lock comes during the hold, and the window is two to three cycles. All thirteen edits then failed the testbench. Of three edits against the reset test, the two that leave an output without reset were caught, and a hold counter without reset was not, because no output goes unknown through it.
