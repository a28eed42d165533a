Design review
=============

The findings of the plan's review (R1-R12), of the second review of the plan (S1, S2), of the
review of the first circuit (R13-R20) and one on the documents (D1), each with its failing
case, its severity, the fix or the reason for none, and the test or run that shows it closed.
Of the review of the corners, the drawn core and the model (R21-R27) only R27's housekeeping
is built; the other findings, and R27's mismatch runs at every corner, stand in
signoff/pending. Rows and benches are those of ``signoff/vmsece.toml`` and
``signoff/core.toml``; their figures are in the README's results table with the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - PEAK re-fires after every extraction on an empty Cp (VREC left near Vtp sinks by leakage,
       the reset track follows it), and a track left high by PD hangs the harvester
     - serious
     - PKRST is a level that clamps the track, VA and VREC to VSS after each extraction, through
       PD and until ARMED; PEAK only once the held value has passed ~60 mV of VREC
     - rows vmsece_extractions, sece_extractions (2 a period) and vmsece_faults, sece_faults
       (0); pdrel (PD on the VM plateau, released: ARMED again, 2 extractions, 0 FAULTs)
   * - R2
     - VM to SECE hand-off: PEAK starts EXT1 while the pass PMOS still conducts (gain ~1.5)
     - serious
     - PEAK blanked while VMON is high; a VM half cycle triggers on VMON falling; the vmdiode is
       forced off in EXT1, EXT2 and PD; forward turn-off threshold above its 3 sigma offset, with
       hysteresis
     - function_typical and function_corners (bench vmsece); logic bench case "PEAK blanked
       while VMON high" (planted fault peak_not_blanked); vmdiode_mismatch
   * - R3
     - The NVC comparators cannot sense their own 3 ohm switch: both switches half on, or a wrong
       POL shorting a charged Cp
     - serious
     - each switch is set on its terminal's dip below VSS (tens of mV) and latched until NRST;
       POL says which is set; PARK sets both
     - nvc_one_set (one latch a half cycle at Voc 0.4, 1.0 and 3.0 V), nvc_mismatch and
       nvc_trip_deep (the trip below VSS, 20 samples, 3 sigma, every corner)
   * - R4
     - The inductor left floating at an exit, no time base for the non-overlap, a missed ZC
       building tens of mA
     - serious
     - IDLE parks the inductor (SW2 and SW3 on) and every exit returns there; SW3 on before SW1
       off; non-overlap made by transistor timing stages; EXT2 ends on the ZC level after the
       dead time; time-outs end in FAULT
     - lopen (inductor open: FAULT, no node above 3.6 V, store kept); stress figures of every
       harvest bench
   * - R5
     - PD entry parks a charged beam: ~0.5 A through both NVC switches, VN at -0.7 V
     - serious
     - PD entry forces one extraction first, then parks; vmdiode EN low holds its gate at VHI
     - bench pd (PD on the VM plateau: the store's current, extractions after PD); logic bench
       cases "PD on the VM plateau" and "PD in EXT1"
   * - R6
     - ZCD budget and bench: the slope was half the true one, 212-308 ns, and the bench left
       out SW3, the shifters and VSTORE
     - serious
     - designed trip offset that cancels the loop's mean delay; input L 2 um, common centroid;
       the bench is the real sequence through the logic, shifters, drivers and switches
     - zcd_flyback_end (20 samples, 3 sigma, both VSTORE ends, every corner, drawn core);
       zcd_lead (signoff/core.toml)
   * - R7
     - ZC undefined when EXT1 starts: EXT2 starts with Cp still charged
     - serious
     - ZC = 0 while ZEN is low; a falling ZC counts only after ZC was seen high in EXT1
     - logic bench case "a falling ZC never seen high is ignored"; residual on Cp printed by
       the harvest benches (vres_max_v)
   * - R8
     - Wake-up on a counter alone; a 1:1000 mirror puts pF on a nA node (150-600 us at ss 0 C)
     - serious
     - ARMED needs 12 CLK and BIASOK; start-up kick in the reference; the zcd's bias is a
       ZEN-gated resistor branch
     - ref_settle and armed (bench wakeup), ref_deadstart, ref_loop
   * - R9
     - Logic leakage unseen (d_cosim draws no current)
     - serious
     - bench pd runs the synthesised netlist as the kit's stdcell transistors in its
       power-down state, in a run of its own on the macro's supply, and adds its VDDL current
       to the macro's
     - logic_leakage (pd.ilogic_na), reported
   * - R10
     - POL and VMON are VDDL outputs of blocks with no VDDL pin
     - minor
     - VDDL pins and sg13_hv-input down-shift inverters in nvc, vmdiode and core
     - netlists (docs/interfaces.md)
   * - R11
     - The peak-timing loss is ~4 dV / Vpk, not 2 dV / Vpk
     - minor
     - budget 5 % at a 25 mV trip
     - pkd_range (PEAK within 25 mV of each peak, 0.1-3.0 V, every corner)
   * - R12
     - VHI sits up to 0.6 V under the top rail when the rails are close
     - minor
     - vhi switches VCHIP or VSTORE onto VHI through a nA comparator with about 20 mV of
       hysteresis, so VHI sits at the top rail in the dead zone and SWR no longer leaks from
       the store. The hold capacitor returns to VSS, since on VCHIP it lifted VHI to 3.56 V
       with VCHIP's ramp.
     - vhi_gap, vhi_powerup and vhi_static (blk_vhi) and pwr_idle_store (blk_pwr), every corner
       and VSTORE 1.8 and 3.0 V
   * - S1
     - A beam growing from rest sets both NVC latches in IDLE and harvesting stays dead
     - high
     - both POL high in IDLE takes NRST low for one CLK period and holds PKRST
     - logic bench case "both POL high"; growup (2 extractions, 0 FAULTs in the second period)
   * - S2
     - No reset: powered up with the store charged and PD high, the flops could wake in EXT2
     - high
     - RSTN resets every flop asynchronously to the parked state
     - logic_reset (Icarus, every flop unknown, CLK stopped: 0 unknown outputs)
   * - R13
     - pkd stops following VREC above ~2.2 V at VCHIP 2.7 V (ss, 0 C): SECE with VREC peaks
       of 2.2-3.0 V extracts up to 450 mV below the peak (gain 2.00 at ss_cold)
     - high
     - a capacitive divider (k = 0.6) ahead of the PMOS pairs, comparator 8:7, qualifier 2:1,
       loads at W/L 3
     - pkd_range, pkd_early, pkd_missed (bench pkd, every corner); secehi (Voc 1.3 V, VSTORE
       3.0 V: gain, extractions, FAULTs)
   * - R14
     - Harvesting needs a CLK edge after every extraction: with CLK stopped after ARMED, Cp
       ends up shorted with ARMED high and FAULT low
     - medium
     - cell nclr clears the NVC latches with a pulse as ZEN falls; the stale-latch flag
       clears once both POL are low
     - sece and halfcycle stop CLK after ARMED (sece_extractions 2, sece_faults 0); logic bench
       cases "no CLK" and "lost pulse"
   * - R15
     - Power switches undefined while VDDL is absent: with the store at 3.0 V, SWR and SW2 can
       both conduct (58 uA drawn in a 1 ms run)
     - high
     - a VDDL under-voltage lockout on VCHIP parks every shifter until VDDL is up
     - vddl_late (VDDL 1 ms late, then lost while armed), blk_vddl
   * - R16
     - LXB overshoots to 3.3-4.1 V at EXT2's start, over the 3.6 V rating
     - medium
     - SWR's driver (drvr) turns it on once LXB has left VSS after SW2's release, with a slow
       backup chain
     - vmsece_lxb, sece_lxb, protect_lxb, pwr_lxb, pwr_handover
   * - R17
     - The VM diode's turn-off moves with the corner (18 us early at ff_hot, late at ss_cold)
     - medium
     - the pair's wells on VSTORE, cascodes, and a current comparator with a Schmitt decision
       stage: VMON falls 17-45 us before the beam current's zero at every corner, with
       almost no charge back from the store
     - vmd_turnoff, vmd_reverse, vmd_current, vmd_en_low_current, vmd_en_low_gate (bench vmd,
       every corner); vmdiode_mismatch (20 samples, 3 sigma)
   * - R18
     - The sign-off run does not fit CI (~600 CPU-minutes)
     - high
     - CLK stopped after ARMED where the run allows it (sece, halfcycle, secehi, pd, wakeup,
       zcd; pdrel after its re-arm), earlier beams, pd's 60-minute allowance; the logic's
       inputs as their load capacitors; the zcd deck resumes only a paused analysis (three
       samples had each held a core for 30 minutes) and SWR's well carries its junction load;
       the budget itself is not met (docs/failures.md has the attempts)
     - the README's table of CPU time per bench from CI's run; open in signoff/pending
   * - R19
     - The peak tracker's stability is not shown
     - low
     - none needed in the plan; XPG at 1:2 keeps the step overshoot under half the trip
     - pkd_tracker (step overshoot, every corner), pkd_step_fires
   * - R20
     - Two review tables, a useless NRST driver stage, file headers that summarise
     - low
     - this one table; the NRST stage replaced by nclr; new files without headers
     - reading
   * - D1
     - The lockout's threshold gap on 0.1 V/ms ramps was called its hysteresis, and vddl_late's
       ARMED time, counted by the sequencer model before VDDL rose, was given as the chip's
     - low
     - the documents say what each figure is
     - reading
   * - R27
     - Housekeeping: a port summary at the top of lsup, a header line in the model, ``$`` and
       ``;`` end-of-line comments mixed in the cells
     - low
     - the header and the summary removed; ``;`` in every cell
     - reading
