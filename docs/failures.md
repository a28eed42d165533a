# Design failures met on the way

Each entry: what failed, its cause, and the fix. Views are the schematic unless said.

## Cells

### nvc
- **Low terminal stalled near -40 mV, the comparator tripped late or never.** With VREC
  floating, the two beam terminals split Cp's voltage by their parasitic capacitances, which
  carry only nA of common-mode current; the comparator's 40 nA load had to supply it. Fix:
  PKRST holds VREC at VSS until a POL is set, so the full beam current pulls the low terminal
  down (the sequencer keeps PKRST high in IDLE until exactly one POL is high).
- **The old latch set again after an extraction.** A 10 us stand-in discharge left 0.23 V on Cp
  and NRST fell while the high terminal was still held, pushing the released terminal to
  -0.19 V. Fix (block bench): a 20 us discharge (1 % left) and NRST after it; in the macro NRST
  is low only in EXT2, when Cp is already empty.
- **"Timestep too small" at comparator and latch flips (node vchip).** Fix: `.option
  abstol=1e-15 chgtol=1e-16` with gear and reltol 1e-4 in every bench that holds the nvc
  (reltol 1e-3 alone still failed).
- **The same error at 10 ns control edges through 1 kohm into gate-only nets (ff_hot).** Fix:
  the block bench drives its controls through 10 kohm plus ~100 fF of wire, as a level
  shifter's output does.

### vmdiode
- **The store fed about 0.9 mA back into VREC.** The stand-in extraction fired while the pass
  PMOS was still on. Fix: EN low during the extraction (the sequencer's VMEN is low in EXT1 and
  EXT2) and the extraction after the beam current's zero.
- **VM decision slow and corner-dependent.** At the current zero the input moves only
  R_pass x dI/dt, about 0.046 mV/us; at 10 nA the old output node (~50 fF) needed ~80 us to slew
  after its designed +4 mV threshold, so the early threshold and the late slew cancelled only at
  tt. The bench vmd gave VMON's fall at +1.1 us (tt), +33.6 us (ss_cold, 46 pC back from the
  store) and -37.7 us (ff_hot) against the current zero. Fix: a new cell. MA and MB (60/8 um)
  have their wells on VSTORE, so MB's current follows exp(dV / Vt); cascodes keep OUT small;
  MB's excess over SB (1.09 x MA's current) flows into a diode whose 10x copy is compared with
  2 nA, and a Schmitt stage (Z with a ZB-gated pull-up) snaps once the copy falls below it.
  VMON falls 29-34 us after VREC - VSTORE crosses the static threshold at the three corners,
  where the old cell took ~80 us give or take tens of us. The forward threshold is +2.9 mV at tt (2.6 at ss_cold, 3.3 at ff_hot) against a
  3 sigma offset of 0.8 mV (20 samples, a static sweep); turn-on needs about +26 mV. VMON now
  falls 17-45 us before the zero at the three corners, and within -64 to +1 us as mean +- 3
  sigma of 20 samples.
- **The threshold moved 1 mV over the corners.** The 10x copy was a 10 um device against a
  0.5 um diode at L 0.45 um, and its ratio fell from ~15 at tt to ~10 at ff_hot, so the 2 %
  offset nearly doubled when hot. Fix: the copy is ten fingers of the diode's own size
  (1/1 um); the static threshold then follows Vt alone.
- **Crowbar current took the mean to 70 nA.** Inverters on nodes that move at nA (Z rising on
  3 nA) and a shifter whose two inputs overlapped left the NAND's input half-way for ~0.1 us:
  60-150 uA spikes and 10-30 pC per edge. Fix: the shifter's inputs ZB and ZBB come from one
  inverter pair, Z's inverter is weak and long, and Z has the Schmitt pull-up; an edge now costs
  2-5 pC and the mean current is 52 nA at tt.
- **The bias took 1 ms to return after EN.** Pulling NA to VSTORE with EN low left 3.5 pF of
  gate to be pulled back by 5 nA, and at ss_cold the pass turned on at VREC - VSTORE = -21 mV
  while DA still lagged (the store fed Cp). Fix: EN low cuts the branches only (cascode gates to
  VSTORE, the IB mirror off, X2 high) and NA and DA float, so they hold through an extraction;
  the hysteresis sink is a copy of IB, which settles in tens of us, so a lagging DA cannot turn
  the pass on below VSTORE. From a long EN-low time the gate lines settle within 2 mV in 0.31 ms
  (tt) and 0.49 ms (ss_cold); with EN rising 0.21 ms before VREC reaches VSTORE, the turn-off
  still came at -17 us (ss_cold).
- **The pass turned on for 3 ns as EN rose.** With EN low, Z was let float high (to cut its
  pull-up current), which the NAND read as "on" the moment EN rose, with VREC 0.56 V below
  VSTORE. Fix: Z is held low with EN low and its pull-up is cut by a switch on ENB instead; the
  vmd bench's turn-on measure starts before EN rises.
- **"Timestep too small" at the comparator's flips.** Current-starved inverters (a long device
  in series with a short one) left internal nodes of a few fF; 2 of 40 mismatch runs stopped at
  the turn-off, and one at EN's 10 ns edge. abstol 1e-12, reltol 2e-4, gmin and trap each failed
  more often. Fix: single long-channel inverters, and trtol=1 in the bench (63 of 63 runs then
  finished).

### core
- **pkd's held value drooped ~10 mV before PEAK.** The input pairs' tails follow VREC down and
  kick the hold node through the VT-side gate capacitance (150 fF hold). Fix: 0.9 pF hold; the
  hold error is now 1-2.6 mV.
- **pkd trip 30-35 mV, then 17 mV that failed under mismatch.** A 3:2, then 4:3 ratio. Fix: 5:4,
  14-16 mV nominal, mean + 3 sigma about 24 mV over 10 samples.
- **zcd slow in EXT2 (ZC ~300 ns after its static trip).** Below the trip the input device fell
  into triode and its ~100 fF drain node travelled ~0.5 V on a ramp-integrated current. Fix: a
  clamp NMOS at the cascode bias holds the drain near saturation, with a replica clamp on the
  reference side to cancel its ~60 nA; the zcd's own delay is ~95 ns.
- **zcd drew 2.3 nA with ZEN low.** The clamps' gate floated at a few hundred mV. Fix: pulled
  to VSS by an inverted ZEN.
- **zcd trip drifted with the corner (-4.4 to -6.5 mV), against the loop delay's trend.** Fix:
  units W=14 L=2, an I*R term (1.63 kohm rppd under M2) that grows with the resistor-defined
  bias, ratio 13:9: trip -4.9 / -5.2 / -4.1 mV at tt / ss_cold / ff_hot.
- **Floating gates in the disabled states** (pkd's second stages with CMPEN low, zcd's node B
  with ZEN low). Fix: pulled to VSS in those states.
- **pkd stopped tracking above ~2.2 V of VREC at VCHIP 2.7 V (ss, 0 C).** Its PMOS pairs run
  from VCHIP, so VREC above VCHIP less a Vsg and a tail's Vsd left them without headroom, and a
  SECE half cycle with VSTORE near 3.0 V fired PEAK hundreds of mV late. Fix: a capacitive
  divider (3 pF over 1.75 pF, k = 0.6, clamped with VREC by PKRST) ahead of both pairs, so VA
  stays below 1.8 V. In the pkd bench (ten half cycles, peaks 0.1-3.0 V) the 3.0 V peak at
  ss_cold first gave a 125 mV lag with k = 0.66 (VA 1.97 V) and passed at k = 0.58-0.6.
- **The divider doubled the pkd's trip in VREC terms.** With the 5:4 comparator the lag reached
  ~25 mV. Fix: 8:7 (n Vt ln 8/7 ~ 7 mV at VA, ~11 mV of VREC) and a 2:1 qualifier (~35 mV at
  VA), so that 0.1 V peaks still qualify.
- **PEAK fired on the rising edge of 0.1 and 0.2 V peaks at ff_hot.** Near VA = 0 the input
  pairs fell out of saturation against NMOS loads at W/L 0.375 (Vgs larger than the PMOS Vsg
  at ff, 70 C), and the comparator's offset changed sign below ~40 mV. Fix: loads at W/L 3
  (12u/4u units, the same area), which lower their Vgs by ~100 mV; no early fire at any
  corner, the lag rose by ~2 mV.
- **The tracker overshot a fast step by 4.1 mV at ff_hot** (the row allows 3.5 mV, half the
  comparator's trip). The charge mirror kept charging VT for the time its internal nodes took
  to collapse. Fix: XPG at half the mirror's width over length (1:2), 0.7-1.8 mV over the
  corners; the charging current stays about 3x what the fastest beam's VREC needs.

### ref
- **The block bench's operating point failed at ss_cold** (an unpowered dead-start instance has
  nodes that only leakage defines). Fix: that bench starts from uic with PDH held for 10 us.

### power stage
- **LXB overshot to 3.5-4.0 V at EXT2's start (blk_pwr, every corner, VSTORE 1.8 and 3.0 V).**
  SWR's driver (a drvp with a 20 um timing stage) turned SWR on ~5 ns after SW2 let go, so the
  5-8 mA in the inductor charged LXB's ~2.5 pF at ~3 V/ns until SWR conducted from its drain
  side at VHI + |Vtp|. With SWR's gate at VHI this happened at VSTORE 1.8 V too. Fix: SWR has
  its own driver, drvr. Its pull-up lets go as soon as SWR is asserted, and a series pair
  (enable and LXB-gated NMOS) pulls SWR's gate down once LXB passes an NMOS threshold, that is
  once SW2 has let go. A slow chain pulls the gate down ~20 ns later as a backup. max V(LXB) is
  now 2.10-3.22 V in blk_pwr, with 3-15 pJ drawn from the store at the hand-over.
- **drvr's backup pull-down stayed on 0.3 ns past the pull-up's turn-on at SWR's turn-off**
  (3 pC more from VHI each extraction). The 20 um input device of the slow chain coupled IN's
  falling edge into its output, which went 0.9 V below VSS and rose late. Putting the long
  device under the input device instead shared its channel charge with the output at once and
  turned the backup on with SW2 still conducting (a 65 mA spike from the store). Fix: the long
  device sits above the input device with its gate on VH.
- **SWR leaked from the store in IDLE when VSTORE was within |Vtp| of VCHIP.** In blk_pwr at
  VSTORE 3.0 V, tt and ss_cold, the store gave 9-11 uA through SWR and SW2 after one
  extraction, and 43 uA fast and hot at VCHIP 2.7 V. In vhi's dead zone VHI sat 0.3-0.6 V below
  VSTORE, and each extraction's gate charge (SW1's and SWR's gates and drivers, ~15 pC from the
  34 pF hold) lowered it by another 0.2-0.3 V, while SWR's off level is VHI. The same dead zone
  put LXA 0.5 V over VHI at EXT1's start (ss_cold, V_P 3.1 V). Fix: vhi closes a switch from
  VCHIP or from VSTORE onto VHI, picked by a nA comparator with hysteresis (see vhi). The
  store's settled IDLE current into the power stage is now 0-3.9 nA over the corners and
  6.0 nA fast and hot at 2.7 V (row pwr_idle_store, at most 10 nA).
- **LXB now overshoots more at EXT2's start (not a failure of a row).** SWR's gate starts from
  the top rail instead of up to 0.6 V below it, so drvr takes longer to pull it under VSTORE
  less |Vtp|. max V(LXB) in blk_pwr rose from 3.22 to 3.48 V (ff_hot, 3.0 V) and reaches 3.44 V
  at ss_cold with VCHIP 3.3 V, against the 3.6 V row.

### vhi
- **The start-up kick into NG alone left the self-cascode bias at 1-2 uA.** The triode device's
  gate NB had no current, so N2 could not conduct and the mirror never took over from the kick.
  Fix: the kick charges NG and NB together.
- **The bias took hundreds of microseconds to settle after the kick (tt: 12 nA at 100 us
  against 1.5 nA settled).** The kick overcharged ~300 fF of 0.5/50 um unit gates on NG, and the
  loop relaxes at its own nA current. Fix: units of 0.5/10 um (a fifth of the gate area) and the
  pair that sets the current at 0.5/50 um: 3.6 nA at 100 us against 2.6 nA settled.
- **The comparator decided 32 us after VSTORE passed VCHIP at power-up (ss_cold).** A 37 fF
  capacitor on S was lifted to 2.2 V by VHI's ramp through the kick devices' gates, so the
  kick was weak. Fix: 150 fF, and the decision comes within 0.2 us.
- **Three unit devices in place of one 1.5 um device gave a fifth of the bias current.** The
  wide device is stronger than its width suggests (narrow-width effect), so it had set a larger
  ratio. The units are kept for matching, with K = 4.
- **blk_vhi stopped with "timestep too small" at the load's edge** (tt, an 800 um PMOS as the
  gate load, its source on the store's 10 ohm node), and with abstol 1e-12 at VCHIP's ramp at
  every other corner. Fix: a cap_cmim of the same charge as the load, with abstol 1e-15.

### uvlo (VDDL lockout)
- **A long PMOS as the nA load stopped the supply ramp with "timestep too small".** The first
  lockout pulled its sense node up through about 2 mm of 0.3 um hv PMOS (gate on VDDL), about
  1 nA. Chains of segments longer than about 30 um failed at their first inner node while VCHIP
  ramped from 0 in 10 us, 20 um segments needed a hundred devices, and the kit's PCells stop at
  L = 10 um. Fix: a self-cascode current reference (no resistor) with the threshold set by an
  NMOS threshold plus a weak-inversion offset; all devices 10 um long or less.
- **The first reference moved 25 x with mismatch.** Its self-cascode needed a ratio of 9 against
  the pair's 16, close to weak inversion: of 12 fixed-seed samples at tt, two ran at a tenth of
  the current and two never switched LOCK, and the thresholds spread over 0.2 V. Fix: XMP2 twice
  XMP1's W/L (a ratio of 5, moderate inversion) and 5 um2 mirror devices. The cell alone, 16
  samples each at tt and ss_cold: 2.4 to 4.3 nA, thresholds within 40 mV (rising 0.854 to
  0.940 V, falling 0.767 to 0.858 V).
- **The block bench stopped with "timestep too small" as LOCK switched.** LOCK followed the
  sense node's nA slew, so the shifters flipped halfway through a microsecond-long LOCK edge,
  and the hysteresis switch dumped its node's charge into the sense node. Fix: two more
  inverters before LOCK and the hysteresis switch on the rail side.
- **The falling threshold sat only 19 to 34 mV above the level where a released shifter follows
  its input at ss_cold.** A shifter released by the lock flips about 50 mV later than one
  started from a clean state (0.78 against 0.73 V at ss_cold), and the lag of the nA comparator
  on a 0.24 V/ms ramp lowered the falling threshold. Fix: sense stack 0.3/60 um and a wider
  follower (+0.03 V), hysteresis current a quarter of the reference, and ramps of 0.1 V/ms
  through the thresholds in the bench: 63 mV at ss_cold.
- **SWR and SW2 conducted 1 mA for about 1 us at power-up (vddl_late, tt).** With the store
  charging, VHI was up before VCHIP could lift LOCK (VCHIP below about 1.2 V), so the shifters on
  VHI woke at random and SW2's gate followed VCHIP. Fix: PMOS lock devices on VH in every
  shifter, gated by LOCKB, which is low while VCHIP is down. SWR's peak fell to 64 uA.
- **The lock devices slowed the shifters' falling edge by 4.7 % (blk_drv, 90 ps at tt).** Their
  drains load XA, XB, IN and INB. Fix: NMOS 0.5/0.45 um (5 x the latch PMOS is enough) and PMOS
  0.3/1 um; the falling edge is now 2.5 % (50 ps) and the rising edge 0.7 to 0.9 % slower than
  without them, and blk_vddl still holds every shifter parked.
- **VHI sat |Vtp| below the store while VCHIP was down, and the PMOS switches gated at VHI
  conducted.** A run of vddl_late with VCHIP held at 0 until 20 us, after the store's
  precharge (tt): VREC, charged from the store through the vmdiode's pass PMOS (its gate at
  VHI), turns off vhi's VSTORE path, so VHI stayed at 2.25 V against the store's 3.0 V, and
  82 to 90 uA left the store. The lockout cannot act without VCHIP. The same lag is behind the
  power-up figures of vddl_late (pu_swr_peak_ua up to 29 uA, pu_sw2_peak_ua and pu_sw3_peak_ua
  up to 104 uA at ff_hot, in the first 4 us and the decay of the inductor current they leave).
  Fix: vhi's switch from VSTORE is gated by its comparator, which VREC does not reach. In
  blk_vhi, with VCHIP at 0 and VREC charged to the store, VHI is within 2 uV of the store 18 us
  after the store is up, at every corner and crossing. vddl_late has not been run since.

- **The shifters' input clamps fight the logic's output buffers while LOCK is high (not
  mended).** XMC0 and XMC1 of lsup pull a shifter's input (or its inverse) to VSS while LOCK is
  high; a logic output that is high then sits at about 0.50 V between its buf_1 and the clamp.
  In a zcd sample at ss_cold (run by hand on 2026-12-24, mismatch sample 8, the deck's solver
  settings) REFEN sat at 0.503 V from RSTN's release at 20 us until LOCK fell at 29.95 us, and
  VDDL delivered 77 to 113 uA over that window against 0.4 uA before RSTN's release. The same
  fight holds for as long as VDDL sits under the lockout's release with RSTN high. Fix tried:
  LOCK0B and LOCK1B open the pull-down leg that would fight the locked latch (an NMOS in series
  with XMN1 and with XMN2), and the input is left to its buffer. The same sample then held
  REFEN at 1.080 V and drew 58 nA from VDDL at 21 us and 0.3 nA at 25 us, and blk_vddl moved
  by at most 5.3 mV at every corner (fall_margin_v 63.8 to 58.5 mV at ss_cold, limit 30 mV).
  In CI's run of that commit (4ae1902) the zcd sample 13 at tt, VSTORE 3.0 V, then stopped
  with "timestep too small, cause unrecorded" at 666.9 us, as the inductor current reached
  its zero at EXT2's end (the window where ZC fires). The fix was withdrawn until that window
  is mended; signoff/pending holds the fault.

### sequencer and its loop with the NVC
- **Only one extraction, then the harvest stopped (whole circuit).** NRST went low at EXT2's
  start, releasing the old low terminal's NVC switch while SW1 (slowed for the SW1/SW3
  make-before-break) still joined Cp to LXA, now at -I*R_SW3: the floating Cp was pulled
  ~0.2 V below VSS, and the old latch set again when NRST rose. Delaying NRST's fall at the NVC
  (a drvn timing stage, ~40 ns) was not enough. Fix: NRST stays high through EXT2 (the old low
  terminal stays at VSS), and the latches are cleared after the extraction.
- **The NVC latches' clear stalled with NRST low for good (whole circuit).** The clear was a
  level handshake: both POL high -> NRST low -> both POL low -> NRST high, ~30 ns around the
  loop through the analog. The d_cosim model kept NRST low with both POL low for ms: an input
  event was lost (its code drops queued input events when it truncates a time step for an
  output). Not reproduced on the logic alone in a small deck. Fix: the clear is timed by CLK:
  after every extraction (post, set as EXT2 starts) and whenever both POL are high, NRST is low
  for one CLK period from the next CLK edge; the old latch, stale after EXT2, never counts as a
  charged Cp, so no PEAK can trigger on it and a PD-forced extraction parks at once.
- **A PD-forced extraction did not park** (bench pd): the stale latch left after EXT2 looked
  like a charged Cp. Fixed by the same post flag.
- **Yosys reported the 15 outputs undriven.** The cells were unknown to it. Fix: `read_liberty
  -lib` before reading the netlist.
- **Every flop X in Icarus.** RSTN was low from time 0, so no falling edge reached the
  asynchronous resets. Fix: the bench starts RSTN high and drops it at 10 ns.
- **d_cosim could not load `$ROOT/...`.** signoff expands `$ROOT` in decks and in files they
  include, not in listed cells. Fix: seq_cosim is reached by `.include`, not listed.
- **The stdcell transistor netlist missed CLK edges** with a 2 ns maximum step (gear). A
  numerical error, not a netlist one: with reltol 1e-4 and 0.5 ns steps it counts correctly.
- **Both NVC latches set at ARMED, and with CLK stopped harvesting never started** (secehi,
  ss_cold, VSTORE 3.0 V). PARK's release turns both 480 um switches off at once, and their gates'
  fall kicked VP and VN together to -99 mV, past the comparators' -55 mV trip; the both-set
  clear needs a CLK edge, and CLK had stopped. Fix: NRST (and the ARMED flag) rise one CLK edge
  after PARK's release, when the kick has decayed.
- **Harvesting stopped with CLK stopped after ARMED** (review R14): the stale-latch flag post
  and the latches' clear waited for a CLK edge. Fix: cell nclr makes a 0.3-0.5 us pulse on the
  latches' reset as ZEN falls (transistor delay on a 0.6 pF node), and post clears once both
  POL are seen low outside an extraction; the CLK clear stays for both latches set in IDLE and
  for a lost pulse (logic bench cases "no CLK" and "lost pulse"). The NRST timing stage went.

## Logic flow
- **OpenROAD's clock-tree step stopped with signal 11** (sta::Sta::checkFanoutPreamble, in
  clock_tree_synthesis) on the netlist with the post flop reset by down_n & ~clr & ~tmo: its
  own output reached its asynchronous reset through ready and down_n (a loop that Yosys
  reported). Fix: post is reset by RSTN and clr only; after a park or a time-out the first clr
  period in IDLE clears it. `make flow` then routes with 0 violations and positive slacks.
- **The same crash came back** at the last commit of 2026-12-22, whose CI run ended with its
  spec check failed (the part of CI's output kept names no item); `signoff sim
  signoff/vmsece.toml flow` and `make flow` crashed every time there, so the six flow rows had
  no figure, and every other bench met its rows in the runs of 2026-12-23. The
  stale-latch clear made post's reset wait for ext as well as for both POL low; ext comes from
  ext2 and the trigger flops, whose clears hold tmo, which down_n clears, and down_n reads post
  through ready: the loop again, two flops deeper. Fix: post clears on both POL low alone.
  Both POL are low only after nclr's pulse at ZEN's fall, so the term changed nothing in any
  run: in the 96 whole-circuit runs of 2026-12-23 that save POLP, POLN and ZEN (every harvest,
  pd, wakeup, growup, pdrel, lopen, secehi and zcd run then finished), no time point has both
  POL low with ZEN high, where alone the two resets differ. The flow then stopped in its final
  timing: repair had cloned the driver of the wide net ext1, on whose pin seq.sdc defined the
  EXT1 clock. Fix: the clock sits on the clock pin of fa, the one flop it clocks, found from
  fa's output net. `make flow`: 0 and 0 violations, setup/hold slack +297.98/+0.353 ns slow and
  +299.07/+0.109 ns fast; `make logic-test`: 0 failures, 0 unknown outputs.

## Benches and measurements
- **The sign-off run costs ~3x its CPU budget** (review R18, when the budget was 150
  CPU-minutes). Measured on one zcd sample at tt, alone on the machine (137 s, 13.2 k time points): 25 %
  in the 10 us supply ramp, 25 % in the wake-up, 40 % in the extraction's three bursts. In the
  bursts the steps fall to 1-5 ps for 20-30 ns while the shifters' latch nodes and the drivers'
  stages switch one after the other; a shifter and driver edge costs ~290 points with the
  fixture's tolerances (gear, reltol 2e-4, chgtol 1e-16) against ~75 with ngspice's defaults
  (a 64-edge block bench). The attempts, each on the same zcd sample or on a fixed-seed set:
  1. chgtol 1e-14 (abstol and reltol either way): 6.5 k accepted points instead of 13.2 k and
     error_ns within 0.4 ns, but 6 of 22 mismatch samples over the three corners stopped with
     "timestep too small": in the supply ramp with latches metastable at ~1.2 V ("cause
     unrecorded"), at a shifter's latch flip, and at a d_cosim output edge (CMPEN's rise at
     ff_hot), where d_cosim had cut the time step for an output that came more than its delay
     after the input. d_cosim delays of 2 ns or 2.5 ns, bridge delays of 0.5-1 ns and slower
     dac edges each cleared one stop and left others.
  2. An operating point with the supplies already up instead of the ramp: gmin and source
     stepping fail (the latches have no defined state), and ngspice's transient operating point
     then costs 34 s, more than the ramp. VDDL first, then VCHIP, then the store stopped at 10 ns.
  3. Fewer events: CLK stops just after ARMED in sece and halfcycle (10 of the 16 harvest runs;
     harvesting needs no CLK edge since nclr), and the harvest beams start at 0.45 ms instead of
     1 ms: an 8 ms sece run fell from 45 k to 28 k points with P_STORE unchanged to 4 digits.
  4. (2026-12-23) CLK stopped once armed in pd, wakeup and, after its re-arm, pdrel: time points
     at tt 19.6 k to 15.2 k (pd, whose stdcell logic makes a point ~3.5 times as costly),
     18.0 k to 14.4 k (wakeup), 47.5 k to 39.7 k (pdrel), every figure of the three benches
     unchanged at every corner except pd's reported VDDL current (14.66 to 14.80 nA at tt,
     478 to 484 nA at ff_hot, with the sequencer's netlist change of the same day). The same
     stop in vmsece and protect was dropped: protect at ss_cold stopped with "timestep too
     small" at 3.48 ms, and protect at tt and ff_hot and vmsece at ss_cold passed their 30-min
     allowance with 21 runs sharing the machine; both keep CLK on. The zcd sample's 10 us
     supply ramp against 2 us and 40 us (first 30 us, resp. 60 us, of the run at tt): 3,090
     points against 3,466 and 4,283, so the ramp stays. In a zcd sample at tt (13.1 k points)
     the cost sits in events, not in simulated time: ~2,050 points in the ramp, ~600 at RSTN's
     release, ~2,000 in the wake-up's steps (CMPEN, PARK's release, NRST), ~800 where the NVC
     latch sets as the bench charges Cp, ~5,100 in the extraction's three bursts and ~1,200 in
     the 20 ns after EXT2's end; stopping CLK after ARMED saved 3 % there (taken on 2026-12-23, below).
  The zcd row (120 samples, 265 CPU-s each at tt with the machine full) is still over half of
  the run; the budget stays open in signoff/pending.
  5. (2026-12-23, after the BR load and the logic's input capacitors) The tolerances again, on
     the zcd sample at tt (no mismatch, 7 runs side by side): the fixture's settings 12,212
     accepted points and 49,730 iterations (182 CPU-s, 81 % of it in the devices' load);
     chgtol 1e-15 8,598 points; chgtol 1e-14 5,519 (103 s); reltol 1e-3 7,383 (120 s); abstol
     1e-12 11,736; ngspice's defaults and trap stopped with "timestep too small, cause
     unrecorded" (at 460.9 us, where the NVC latch sets, and at 7.0 us in the ramp), as did
     reltol 1e-3 with chgtol 1e-14 (7.05 us). On 24 fixed-seed mismatch samples (4 for each
     corner and VSTORE), chgtol 1e-14 stopped 6 the same way, 5 of them at ss_cold (7.5, 25.9,
     31.6, 31.6 and 462.4 us) and one at ff_hot (12.5 us): dropped again. reltol 1e-3 (abstol and
     chgtol kept) finished all 24: on three samples run side by side with the old setting,
     iterations fell by 38-39 % (tt 50,381 to 30,952; ss_cold 53,567 to 33,264; ff_hot 47,368
     to 28,951) and error_ns moved by at most 0.42 ns (tt VSTORE 1.8 V sample 1 -75.68 to
     -75.98 ns, ss_cold 3.0 V sample 1 21.54 to 21.12 ns, ff_hot 1.8 V sample 1 -80.51 to
     -80.66 ns). A whole `signoff run` with reltol 1e-3 in the fixture (2026-12-23, a scratch
     tree of f0f4aaf) finished every zcd sample and sece and halfcycle at every corner, with
     the figures of 2e-4 to four digits (vmsece gain 3.026 at tt and 2.997 at ss_cold; sece
     P_STORE 13.19 uW at tt and 12.83 uW at ss_cold), but protect stopped at every corner
     (1.47-5.47 ms) and vmsece at ff_hot (5.64 ms) with "timestep too small, cause
     unrecorded", and sece and halfcycle took about as long as with 2e-4 (384-445 s and
     371-433 s a run). Taken: reltol 1e-3 in the zcd deck alone; the 8 ms benches keep 2e-4.
  6. (2026-12-24, review R21) The solver settings once more, on the zcd sample at tt (VSTORE
     1.8 V, no mismatch), counted in Newton iterations because this machine's speed moved about
     2x between days (the deck's own settings took 216-266 CPU-s against 120 on 2026-12-23):
     the deck's settings 7,383 points and 31,057 iterations; xtrtol 2 5,873 and 25,113; xtrtol
     3 5,096 and 22,274; chgtol 1e-15 5,266 and 23,369; xtrtol 2 with chgtol 1e-15 4,087 and
     19,142 (-38 %); KLU 7,383 and 30,783 (no gain). xtrtol 7 alone stopped at 7.04 us, and
     ngspice's normal tolerances (reltol 1e-3, abstol 1e-12, chgtol 1e-14, xtrtol 7) stopped at
     2.7-3.5 us in the supply ramp (VP and VN rising together), with gear or trap and with or
     without cshunt; with every node saved the same deck ran on to 460.9 us and stopped where
     the bench's Cp charge takes VN below VSS (the NVC comparator's CP falling 1 V/us into its
     long inverter). xtrtol 2 with chgtol 1e-15 on the ss_cold samples (`signoff sim ... zcd
     --corner ss_cold`): 20 of the first 21 to end stopped with "timestep too small, cause
     unrecorded", 7 at 7.49-7.53 us (vhi's comparator output OUT at 0.75 V, its inverter's
     output rising through the latch's threshold), 9 at 26.4-32.8 us (uvlo's sense node XC
     falling 0.1 V/us just before LOCK falls) and 4 at 459.6-462.4 us (the NVC comparator);
     protect and vmsece at tt stopped at 5.47 and 5.64 ms (the VM diode's turn-on, below).
     Dropped. Probes on the failing
     samples, none of them kept: itl4 100 and gmin 1e-9 left every stop at the same time to six
     digits; a Schmitt trigger for vhi's first inverter moved the stop of 3 of 7 samples to
     7.78-7.82 us; rshunt 1e12, trap, 10 fF on vhi's H or a 4x hysteresis sink each cleared one
     sample's vhi stop (rshunt then stopped one at 41.3 us); without lsup's input clamps (the
     note on them above) 3 of 5 uvlo-window samples passed 40 us and 2 stopped at the same time
     as before; a step cap of 0.5 or 1 us cleared the uvlo-window stop of samples 8 and 15, not
     of sample 12 nor any vhi-window stop; maxord 1 cleared sample 8; cshunt 1e-14 (10 fF on
     every node, device nodes included) carried samples 8, 12 and 19 past 45 us and cshunt
     2e-15 two of them, while 2 or 5 fF on every net of the cells (not the devices' own nodes)
     left two of three stopping at 31.6-33.8 us. chgtol 1e-15 with xtrtol 1 still stopped 3 of
     6 such samples (28.3-31.5 us).
     What this shows is R21's finding: the stops sit where a nA node drives a gate through its
     threshold (vhi's OUT, uvlo's XC, the NVC's CP) or a logic net is held at mid-level, and no
     solver setting tried clears them. The mends at those nodes are not built. Read on the
     failing samples afterwards: at vhi's stop the bias has not started (PG 50 mV under VHI, NG
     0.57-0.66 V, every sink at pA), NA was lifted above VCHIP while the store charged, so OUT
     floats near 0.9 V and drifts through the inverter's threshold; holding OUT at VSTORE until
     the start-up node S rises carried all 7 samples past 20 us but only moved the flip to about
     15.5 us, with VHI up to 0.8 V under VCHIP in between, so it was not kept, and a faster
     kick (XK1, XK2 at 10 um) still stopped two of three samples at 8.8-9.4 us. At the NVC's
     stop (sample 14, 459.6 us) CP is still at 2.65 V with TRIP at 0; a copy with one drain
     area changed by 1 % ran on, because its latch set inside a single 0.21 us step with no set
     input (at VN -31 mV against the ~-55 mV trip). So with long steps a latch with fF on its
     nodes can change state within one Newton solve, and a run that finishes under the looser
     settings can still be wrong; gated pull-downs on CP moved the stops into the quiet supply
     ramp (7.5-33.6 us). At the VM diode's turn-on, where protect and vmsece at tt stopped,
     the slow node is Z: after X2 falls in 0.3 us only ZP's 3 nA lifts Z, which crawls through
     the next threshold for about 4 us before the flip's own feedback starts. A first cut, a
     6 fF capacitor from X2 into a small diode mirrored 4.4 times into Z, flips Z with X2's edge
     and carried both runs past their stops (to 5.65 and 5.80 ms, VMON up at a VP - VSTORE of
     44.9 and 40.9 mV), with the vmd rows met at every corner where they are judged; it has not
     been through the whole sign-off and is not in the cell. The clock: run
     on from ARMED to the extraction (nclk 1e6 against 14), the sample made 249 more points and
     576 more iterations in 6.7 periods, about 86 iterations a period, so CLK costs about
     21,000 iterations of a 7.45 ms run where it keeps running (vmsece, protect, growup).
  7. (2026-12-24, evening) Looser settings only where they ran, and the logic's current from a
     run of its own. Where one zcd sample at tt spends its points (CI's run of 4ae1902, 7,468
     points): 1,230 in the supply ramp, ~2,400 in the wake-up (RSTN's release, CMPEN, PARK,
     ARMED, each a burst of 250-1,000), 670 where the bench charges Cp, and 3,072 in the
     extraction's three bursts (PEAK and ZEN to SW3 on, the EXT1-EXT2 hand-over, EXT2's end),
     at steps of 1-20 ps. Counted in Newton iterations on that sample (31,194 with the deck's
     settings): 2 fF on every net of every cell but the core, +7 %; chgtol 1e-15 with xtrtol 2
     from ZEN's rise to the run's end, -15 % (error_ns -76.39 against -75.92 ns); chgtol 1e-14
     with xtrtol 3 there stopped in EXT2. chgtol 1e-15 with xtrtol 2 from 40 to 440 us and from
     ZEN's rise on cut 20-23 % on five samples over the corners (error_ns within 0.83 ns). On
     the 40 ss_cold samples (`signoff sim ... zcd --corner ss_cold`, 25 of them ended): sample
     9 of VSTORE 1.8 V stopped at 40.008 us, just after the switch (its uvlo release is late), and
     two stopped in the 5 us after ZEN's fall (1.8 V sample 20 at 727.9 us, 3.0 V sample 4 at
     703.4 us), where the burst after EXT2's end lies; the other 22 met with error_ns within
     1.2 ns of CI's run. With the looser settings from 80 to 440 us and from ZEN's rise to its
     fall, those three ran to the end (error_ns within 1.3 ns of CI's run of 4ae1902), but in
     CI's run of d1de152 (stopped after 36 min, to start again) tt VSTORE 1.8 V sample 5 stopped
     at 641.4 us with ZEN high, where 14 other tt samples ran (error_ns within 1 ns, 199-242
     CPU-s against 224-309 in CI's run of ea7c9c6). With the looser settings from 80 to 440 us
     alone, CI's run of 79d15f6 (stopped after 51 min) had tt VSTORE 3.0 V samples 13 and 14
     stop at 401.1 and 365.5 us, in the wake-up's steps (PARK's release, ARMED). The zcd deck
     keeps the fixture's settings throughout. Taken into the seven 7.45-8.45 ms harvest
     benches, through one shared .control section (benches/harvest_control.inc): the looser
     settings while ZEN is high, over a third of their points (sece at tt: 10.5 k of 28.2 k).
     Run before that choice, with the window held on to 1 us after ZEN's fall (`signoff sim`,
     8-9 runs on the machine): sece at tt 22.1 k points and 728 CPU-s, P_STORE 13.190 uW
     against 13.190 in CI's run of 4ae1902; vmsece at ss_cold 1099 CPU-s, gain 2.997 as in the
     README; protect at tt 1240 CPU-s, peak |V_P - V_N| 3.072 V; none stopped. The windows as
     taken (ending at ZEN's fall) were not run on their own before CI; in CI's run of d1de152
     sece, vmsece (every corner), protect and halfcycle (tt, and protect at ss_cold) ended with
     no stop in 729-1319 CPU-s, against 825-1724 in CI's run of ea7c9c6. The other harvest
     runs (growup, pdrel, secehi and the model bench's sece run at every corner, halfcycle at
     Voc 0.4 V) ran under `signoff sim`, 15 runs on 8 cores, each to its end with its rows met;
     pd at ss_cold and ff_hot gave ichip_na and ilogic_na within 0.01 % of CI's run of 4ae1902.
     The pd bench ran the sequencer's stdcell transistors beside the macro through its 3.05 ms,
     a point ~3.5 times as costly; the logic now runs alone in the same state on the same supply
     (benches/pd_logic.sp, 19 CPU-s) and measure/pd_bench.py adds the two VDDL currents: at tt
     352 + 19 CPU-s against 1057 in CI's run of 4ae1902, with ichip_na 5.316 and ilogic_na 14.08
     nA, the same to four digits. These are bench settings round the slow nodes, not their
     mends (R21 asks for those), and the cost stays open in signoff/pending.
  8. (2026-12-25) Where a zcd sample's time goes, and XSPICE's truncation factor alone. The
     sample at tt, VSTORE 1.8 V, no mismatch, alone on the machine: 134.5 CPU-s; run to the
     extraction with `rusage`, 82 % of the analysis time is the devices' load (about 700 PSP
     devices, 28 of them the drawn core's dummies) and 3 iterations a point, 27 % of the steps
     rejected. Per 20 us: 22 s in the first 20 us (the supply ramp and the store's precharge),
     then 6 s; about 35 s in the wake-up's steps (CMPEN at 130 us, PARK at 374 us, NRST at
     404 us, PKRST at 461 us), each a cascade of stdcell buffer, shifter and the gates it drives
     at 5-20 ps steps; about 64 s from PEAK to the run's end. xtrtol 3 alone (chgtol and abstol
     kept) took that sample to its end in 99 CPU-s, error_ns -36.42 against -35.85 ns, but on the
     ss_cold samples (`signoff sim ... zcd --corner ss_cold` with the setting in the deck,
     stopped once the pattern showed) 31 of the 36 that ended stopped with "timestep too small,
     cause unrecorded": 28 at 25.5-32.8 us, as uvlo's XC falls towards its first inverter's
     threshold after steps of up to 4.6 us, and at 462.2, 647.8 and 721.3 us; 4 met and one
     ended with no extraction. A probe, not
     kept: 5 fF from uvlo's A back to XC (XCX cut to 9 fF, so that XC's load stayed the same),
     which makes the comparator regenerate once Y starts to switch; blk_vddl met every row at
     tt, ss_cold and ff_hot with figures within 0.5 mV and 0.5 us of the README's, and the
     sample that stopped at 31.26 us ran on past 60 us, but of the 24 ss_cold samples that ended
     15 still stopped at 27.1-33.9 us, before XC reached the threshold (XC 1.07 V, Y 34 mV,
     after a 4.6 us step), 4 later (462.5, 664.9, 703.5 and 761.0 us) and 5 met. With xtrtol 1 the
     same sample passes that window with REFEN held at 0.52 V between its buffer and the
     shifter's input clamp (the lockout fight, signoff/pending). Moving the store's precharge
     after the supply ramp (10-15 us, or 10-60 us at a tenth of the current) saved 6 % of the
     iterations to 40 us; not kept. The zcd deck keeps the fixture's settings.
- **Three zcd samples do not finish** (runs of 2026-12-23 on the drawn core, the same in
  `signoff sim` and in a whole `bash .ci/run`): at ff_hot, VSTORE 1.8 V, samples 13 and 19 stop
  with "timestep too small" in EXT2 at 0.652 ms and 0.604 ms, at SWR's internal source node and
  at the power stage's dynamic bulk BR (both reproduced by hand on 2026-12-23); at ss_cold,
  VSTORE 1.8 V, sample 8 stalled until its allowance ran out.
  - The stall (found 2026-12-23): that sample extracts late (ZEN rises at 0.786 ms; its 19
    siblings at 0.640-0.785 ms), so ZEN had not fallen by the deck's end, 0.8 ms. The deck's
    next `resume` then found the analysis finished and started a new one from t = 0, with the
    sequencer's co-simulation still at 0.8 ms: d_cosim printed "XSPICE time is behind vtime"
    at 0.13 ms of the new run and the run made time points without end (its memory grew by
    ~4 MB/s). The same deck without its `.control` block, writing its raw file, ran to 0.8 ms
    in 3.2 CPU-min. Fix: the deck ends at 1.2 ms and each `resume` runs only while the
    analysis has not reached its end; the run still stops 5 us after ZEN's fall.
  - The cost of all three: after the ff_hot stops the deck's next `resume` started a new run
    from t = 0 in the same way, so each of the three held a core for its whole allowance
    (30 min), about 90 CPU-minutes of CI's run.
  - The two ff_hot stops (found 2026-12-23): SWR's n-well BR, the dynamic bulk between LXB and
    VSTORE, had no capacitance but its junctions, because the MOS model leaves out the well's
    junction to the substrate; as LXB rose at EXT2's start BR moved with picosecond steps. With
    the guarded deck and the logic's inputs as capacitors, the failing set moved (sample 11
    stopped at LXA, 0.666 ms; 13 and 19 then ran), which marks a node on the edge of the
    solver's reach rather than one bad sample. By hand, with BR loaded by 0.3 pF and by 0.15 pF,
    samples 11, 13 and 19 at ff_hot, VSTORE 1.8 V, all finish (0.15 pF: error_ns -95.06,
    -32.03, -33.46 ns). Fix: CWBR, 0.15 pF from BR to VSS in vmsece_pwr, the well's estimated
    junction load (cells/vmsece.spice gives the estimate), with BR a port of pwr.
  - With the three fixes, `signoff sim signoff/vmsece.toml zcd` (2026-12-23, all corners, 8
    runs at once) finishes all 120 samples: mean +- 3 sigma within -127.6..+97.1 ns, 179-243
    CPU-s a sample (201 on average; 402.5 CPU-minutes for the row).
- **The model bench's block decks did not run as signoff's own** (2026-12-23, its first runs
  at tt). A command bench gets only the listed cells' netlist: the pkd deck stopped at
  "unknown subckt sg13g2_inv_1", and then at "no such vector v(xc.xp.vt)", because the
  extracted core names its nets flat (xp_vt). Fix: the bench includes the kit's stdcell
  netlist and writes probes into the core as the extracted names (measure/model_bench.py,
  flat_probes, with a test).
- **A bench of the sequencer's stdcell transistor netlist alone, clocked, stopped** (2026-12-23,
  by hand at tt: the netlist on VDDL, its flags from 1 kohm sources with 20 ns edges, CLK
  running, for the logic's clocked VDDL current). With VDDL ramped from 0 V over 10 us every
  setting tried stopped in the ramp at 1.3-2.7 us ("timestep too small, trouble with node
  vddl"; gear with reltol 1e-4 or 1e-3, trap, rshunt 1e12, 1 ohm and 1 nF on VDDL), and with the
  fixture's tolerances at 560 us after 172 CPU-s. With VDDL up from the operating point the run
  stopped at 106 us, a CLK edge, in the same way. Not mended yet: the datasheet's clocked VDDL
  current stays open in signoff/pending.
- **The logic's inputs were kit buffers in transistors loaded by nothing but a bridge.** Their
  ~10 ps output edges cost time points at every flag edge, as CLK's had. Fix: each input
  carries its load as a 3 fF capacitor into its bridge, as CLK does. One zcd sample at tt
  (VSTORE 1.8 V, no mismatch, 2026-12-23, run by hand on the same loaded machine): 12,547
  points and 186 CPU-s against 13,124 and 199, error_ns -35.608 against -35.556 ns. With CLK
  stopped just after ARMED as well (nclk 14, as pd and wakeup): 12,147 points, error_ns
  -35.616 ns.
- **The pkd bench stopped with "timestep too small, trouble with node vchip"** as a PEAK
  comparator's output fell, in a block of a core and its reference (no d_cosim), with gear at
  every setting tried (reltol 1e-4 to 1e-3, chgtol 1e-16 to 1e-14, rshunt 1e13, gmin 1e-15);
  trap failed in one of the two benches. Just before it, the NOR3's internal node between its
  first two series PMOS was pulled below the next one by the falling input's gate coupling,
  so that device's drain and source swapped: the likely trigger. Fix: the switching input's
  PMOS next to the output and the static inputs on top, the usual stack order; the bench then
  runs at every corner.

- **The nvc bench set no latch in the first half cycle.** A beam current from VSS into VP
  lifted both terminals together on their 10 pF. Fix: the source sits across VP and VN, in
  parallel with Cp.
- **The old low terminal set again after the clear (nvc bench).** The extraction stand-in
  still held VP at VSS when NRST fell, and the 1.2 % of 2 Voc left on Cp after 20 us put VN 65
  mV below VSS. Fix: the stand-in lasts 30 us (0.1 % left) and ends 5 us before the clear, as
  EXT1 ends before EXT2 and nclr's pulse; the second half cycle then runs until its latch sets
  (up to 0.86 ms after the clear at Voc 0.4 V, ss_cold).
- **The dead-start figure passed with the reference off.** The bench measured settling to the
  run's own final value, and a reference stuck at zero "settled" at 3 pA (found by the planted
  fault ref_kick_wrong_line). Fix: below 5 nA (the design current is 13-35 nA over the corners)
  the bench prints no figure, so the row fails.
- **The flyback-end measure found no current zero when the flyback ended early.** After an early
  end the inductor's leftover current decays through the parked path (SW2 + SW3, tau ~50 us)
  and never crosses zero. Fix: the zero is extrapolated on EXT2's current ramp from the slope
  over the last microsecond before the end (tests/test_measure.py has the case).
- **Whole-circuit runs stopped with "timestep too small"** at ARMED, at CMPEN's rise and in
  power-down, depending on small changes (input buffers, wire loads, tolerances). Fix so far:
  gear with reltol 2e-4, abstol 1e-15, chgtol 1e-16 (reltol 1e-4 failed at CMPEN's rise,
  default abstol at the first VM conduction), a kit buffer in transistors on every flag input
  of the logic, 10 fF on every logic output net, 500 ps dac_bridge edges.
- **CI did not finish in its 2 hours** (the whole run had taken 53 min in a session). Cause: the
  ss_cold whole-circuit runs took 2.5x as long as tt (one 1.2 ms run: 279 s against 138 s, of
  which 120 s factoring against 12 s): at 0 C the nA branches give pivots below the sparse
  solver's default pivtol (1e-13), so it reordered the matrix and the fill-in grew ~10x; under
  a full machine those runs passed 40 min and were stopped. Fix: `pivtol=1e-15` in the fixture
  (same time points, factoring 14 s). Tried and dropped: looser tolerances (chgtol 1e-14,
  abstol 1e-12, vntol 1e-5) halve the zcd run, but of 8 mismatch runs at tt and ff_hot 5
  stopped with "timestep too small" and 1 gave no flyback end (the 4 ss_cold runs of that try
  ended before PEAK: a too-short stop time of the try, not the solver); single runs with them
  stopped with a NaN at VN and at the first VM conduction; chgtol 1e-15 alone stopped one of two
  ff_hot samples at CMPEN's rise; trtol and itl4
  change nothing (the steps are not truncation-limited); KLU stops at CMPEN's rise at tt
  (trouble in the zcd's rppd branch); a tanh CLK without breakpoints costs more points than
  the PULSE's 20 ns edges; faster supply ramps save ~10 % of the start-up only.
- **The power-down bench stopped at tt at CMPEN's rise** ("timestep too small", trouble at
  CMPENH, 129.7 us) once the fixture had pivtol 1e-15; every other bench passed at every corner
  in that run (CI's run of 2026-12-22, 81 min). A 0.16 ms cut of the deck passes with the
  default pivtol or with pivrel 1e-5 added. Fix: the pd bench adds `pivrel=1e-5` (the cold
  corner keeps its fast factoring). It sits in that bench and not in the fixture because only
  the pd bench was re-run with it (its three corners); the fixture-wide setting needs a whole
  CI run to check every bench.
- **blk_pwr's IDLE store current read vhi's start-up instead of a leak.** The bench extracts 5 us
  after its supplies rise, and with VSTORE selected the store fed vhi's bias while it relaxed
  from its start-up kick (100 nA at 21 us, 17 nA at 60 us, tt). Starting the extraction at
  150 us instead doubled the run's time. Fix: the figure istore_idle_na is the current into the
  power stage alone, averaged 5-10 us after the return to IDLE, and vhi's own current is the row
  vhi_static of blk_vhi.
- **The LX stress figures of the whole-circuit benches came from the bench's start-up.** max
  V(LXA) - V(VHI) was 0.85 V from the store's precharge at 3 us, while VCHIP still ramped. Fix:
  measure/post takes max V(LXB), min V(LXA) and max V(LXA) - V(VHI) from the instant VCHIP and
  VDDL reach 95 % and the store 98 % of their settings (stress_from_us).
- **blk_pwr's operating point failed at ss_cold and ff_hot with the store and Cp precharged**,
  and with every source from 0 V the run stopped in its first ns ("timestep too small" at the
  store's probe). Fix: the bench charges the store and Cp with current pulses over 4 us and
  uses abstol 1e-12. Where abstol 1e-15 also ran (ss_cold at 3.0 V and ff_hot at 1.8 V, with a
  longer first step), the figures agree to 0.1 mV.

- **vddl_late stopped at tt at the CLK edge that raises CMPEN** ("timestep too small", 1.106 ms)
  once the shifters' lock devices were halved; ss_cold and ff_hot ran, and the larger devices
  had run at every corner. Fix: the bench adds `pivrel=1e-5`, as pd does.
- **CLK cost ~150 time points an edge** (a transistor buffer loaded by nothing but a bridge
  made ~10 ps edges): a 0.6 ms wake-up took 57 s. Fix: CLK carries its 3 fF input load
  straight into its bridge; an 8 ms run takes ~5.7 min.
- **The power-down bench with the transistor logic connected to the macro's nets did not finish
  in 20 minutes** (its flops' ~10 ps edges at every CLK edge). Fix: the transistor logic is held
  in its power-down state beside the macro, CLK stopped, for its static current.
- **A whole-circuit 8 ms run took over 10 minutes.** `.tran 100n 8m` caps the internal step at
  the print step, 100 ns. Fix: `.tran 1u 8m 0 5u`.
- **C_STORE started at 0.12-0.48 V instead of its precharge.** The operating point failed
  (gmin and source stepping) and ngspice's fallback, a transient operating point, drops `.ic`.
  A run from `uic` failed at its first time point instead. Fix: the supplies ramp from 0 V over
  10 us, so the operating point at t = 0 is all zeros and converges, and a bench current pulse
  charges the store to its precharge in the first 5 us.
- **`{vddl}` in a `.control` block is not substituted, and `let x = a > b` is an output
  redirect.** Fix: thresholds from `mean(v(vddl))`; comparisons with `gt`.

## Layout (the drawn core)
- **LXA shorted to VSS and CMPEN to VCHIP in the first extraction.** The channel under a row was
  sized for its tracks alone, so its lowest tracks ran through the top of the guard ring of the
  row below. Fix: the gap to the next row counts that row's ring.
- **Guard rings failed LU.d and LU.d1 (tie Activ more than 6 um beyond its last contact).** The
  ring's bottom side has no Metal1, because the stubs of its row cross it. Fix: single contacts
  under short Metal1 islands in the gaps between stubs, at most 3 um apart.
- **Rows of 45-70 um with a tap at each end failed LU.a and LU.b (20 um to a tie).** Fix: a tap
  in the middle of the row, or a ring around it (the pkd's loads).
- **pSD.b between neighbouring PMOS (0.14 um of gap between the PCells' own pSD).** Fix: one pSD
  over each run of PMOS in a segment.
- **The zcd's ZC came ~45 ns later on the extracted core than on the schematic** (core_zcd at
  tt: -1 / +51 ns against -51 / +11 ns at VSTORE 1.8 / 3.0 V). Wiring capacitance on the
  comparison nodes: A (the high-impedance node, 19 fF) and B (charged by 4 uA, 25 fF), 8 fF of
  it between the two, from tracks and trunks running side by side for tens of um. Removing A's
  wiring alone moved ZC by 49 ns, B's by 39 ns. Fix: the second stage (XM1C, XM3, XBD and the
  inverter) sits beside the mirror in one row, so A and B stay in one channel, and A, B, D1 and
  the pkd's VT are quiet nets whose tracks and trunks keep a free track and column on each
  side. A now carries 8 fF and B 12 fF, and ZC comes at -42 / +17 ns.
- **`make layout` stopped with KeyError 'XP.XMA' after the pkd's redesign.** The script's
  table still named the old single-device pairs. Fix: the pkd's part redrawn for the unit
  devices, with the attenuator capacitors XCA and XCB placed beside the hold capacitor.
- **The first placement of the three capacitors overlapped** (the script's own check). Each
  capacitor now names the row whose channel takes its straps and the side of the core it lines
  up with, and the overlap check stays.
- **The pkd bench missed pkd_range on the first redraw** (lag_max_mv 24.4 / 26.7 / 25.6 at tt /
  ss_cold / ff_hot, against 20.8 / 22.5 / 20.0 on the schematic). Removing capacitors from the
  extracted netlist one net at a time showed the cause: C1, the comparator's high-impedance
  output, carried 34.5 fF, and each fF cost about 0.19 mV at ss_cold. Its tracks ran beside
  other tracks at 0.26 um over about 100 um, its trunk ran past the tracker rows to the loads,
  and its stubs came down to deep tracks. Fix: C1 is quiet and takes the track next to each row,
  the 7 C1 units sit on the middle row and column of the input array, and the comparator's
  loads are the rows above it. C1 now carries 20.7 fF.
- **Loads beside the input array made it worse** (tried on the way, lag_max_mv 30.0 at
  ss_cold). C1's tracks then ran the full width of each row to the loads at its end.
- **N dragged VT down after each peak.** N falls by about 0.4 V when VA drops below VT, and 4.2
  fF between N, NA and VT cost 2 mV of lag at ss_cold. The tracks of N and VT ran side by side
  under the tracker pair towards the loads on its right. Fix: the tracker's loads sit left of
  the pair, so N leaves each drain away from the VT gates (N to VT 0.54 fF).
- **The tracker step then overshot 2.6 mV at ff_hot** (limit 3.5 mV, schematic 1.8 mV). N's
  track lay between NA and TA1 at the minimum pitch (14 fF to each). Fix: N is quiet too
  (overshoot 2.1 mV, lag 0.4 mV higher). The extracted core now gives lag_max_mv 21.7 / 23.7 /
  24.2 at tt / ss_cold / ff_hot, so ff_hot keeps 0.8 mV of margin.
