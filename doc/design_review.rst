Second review of the plan: cases and where the design stands
=============================================================

Cases found by reading the plan and the specification (nothing was simulated in that review).
Each entry says what the case was, how the design answers it, and the run or test that shows it.

1. Both NVC latches set in IDLE, shorting the beam for good
-----------------------------------------------------------

Case. With motion building up from rest, the first small half cycle sets one latch without
lifting VREC enough for PEAK; the next half cycle drives the other terminal below VSS and sets
the second latch. Both NVC switches then short Cp, and only an extraction or a time-out pulsed
NRST, neither of which comes in IDLE: harvesting stays dead until PD is cycled. Every harvesting
bench starts at constant amplitude from a current zero, so none shows it.

Answer. The sequencer treats POLP and POLN both high in IDLE (outside PARK) as a missed half
cycle: NRST goes low and PKRST re-clamps the track and VREC until both latches are clear
(rtl/seq.sv; docs/interfaces.md, "Sequencer behaviour").

Shown by. The logic bench's case "both POL high" (tests/logic/tb_seq.sv, run by ``make
logic-test``, the sign-off bench ``logic``). The whole-circuit bench whose beam amplitude grows
from rest is not built yet: it stands in signoff/pending under ``growup``.

2. The sequencer had no reset, and PD cannot serve as one
---------------------------------------------------------

Case. PD rising must let an extraction finish, so the flops that drive SW1, SW2, SW3 and SWR
keep their state while PD is high. Powered up with C_STORE at 3.0 V, PD high and no CLK yet,
the flops could wake in EXT2 with SW3 and SWR on and discharge the store through SWR, L and SW3
with nothing to end it.

Answer. A macro pin RSTN (low = parked) resets every flop of the sequencer asynchronously, with
no clock: PARK, NRST low, the inductor parked (SW2 and SW3 on), SW1 and SWR off, biases off.

Shown by. The logic reset test (tests/logic/tb_reset.sv): it starts every flop unknown with CLK
stopped, pulses RSTN, and counts outputs that are X or Z, on the RTL and on the synthesised
netlist; the figure ``logic.x_outputs`` is 0 (sign-off bench ``logic``).
