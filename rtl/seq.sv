// seq: the sequencer of the vmsece macro.
//
// Behaviour: docs/interfaces.md, section "Sequencer behaviour". The extraction steps on
// comparator edges and levels (PEAK, VMON, ZC, PD are asynchronous inputs); CLK (32.768 kHz)
// only counts the wake-up and the time-out. No delays. Every flop has an asynchronous reset
// that RSTN drives, so RSTN low parks the macro without CLK and no output is unknown after it.
//
// State:
//   wake-up (CLK):  cnt (0..11, saturating), cmpen_q, armed, nrst_q; cleared by down_n
//   trigger:        pkf (PEAK rising), vmf (VMON falling), pdf (PD rising); EXT1 = pkf|vmf|pdf
//   EXT1 -> EXT2:   zcs (ZC seen high in EXT1), ext2 (ZC falling with zcs)
//   VM mode:        vm_q (VMON seen high in IDLE)
//   time-out (CLK): tc1 (first CLK edge in an extraction), tmo (second edge: one CLK of NRST=0)
//   fault:          ft toggles at a time-out (CLK), fa copies ft at the next EXT1 start;
//                   FAULT = ft ^ fa, so each flop keeps to its own clock.
//
// Races: every flop's D is settled before its clock edge and changes only after it, through
// that flop's own output or a reset it causes; no flop is clocked by an edge that also
// releases its reset (ZC is low when EXT1 releases zcs; ext2's clear ZC & ~EXT1 is low when
// ZC falls in EXT1). The async clears are levels that hold until their cause ends, never
// pulses made by the flop they clear (down_n: once armed is cleared it stays asserted while PD
// is high).

module seq (
  input  logic RSTN,    // asynchronous reset, low = parked
  input  logic PD,      // power-down request
  input  logic CLK,     // 32.768 kHz: wake-up count and time-out only
  input  logic PEAK,    // VREC turned down from its held maximum
  input  logic VMON,    // vmdiode pass device conducting
  input  logic ZC,      // LXA above the zcd trip point
  input  logic POLP,    // NVC switch on VP set (VP is the low terminal)
  input  logic POLN,    // NVC switch on VN set
  input  logic BIASOK,  // mirrored reference current flows
  output logic REFEN,
  output logic CMPEN,
  output logic VMEN,
  output logic ZEN,
  output logic PKRST,
  output logic NRST,
  output logic PARK,
  output logic SW1P,
  output logic SW1N,
  output logic SW2,
  output logic SW3,
  output logic SWR,
  output logic ARMED,
  output logic VM,
  output logic FAULT
);

  logic [3:0] cnt;
  logic cmpen_q, armed, nrst_q;
  logic pkf, vmf, pdf, zcs, ext2, vm_q;
  logic tc1, tmo, ft, fa, clr, post;

  logic ext1, ext, onehot, both, ready, idle;
  logic down_n, clr1_n, clr2_n, zcs_n, tc_n, vm_n, zc_end, post_n;

  assign ext1   = pkf | vmf | pdf;
  assign ext    = ext1 | ext2;
  assign onehot = POLP ^ POLN;
  assign both   = POLP & POLN;
  assign ready  = onehot & ~tmo & ~post; // IDLE with PKRST = 0: Cp charged, polarity known
  assign idle   = armed & ~ext;
  assign zc_end = ZC & ~ext1;           // ZC high outside EXT1: the end of EXT2

  // Wake-up and fault flops clear while PD is high and nothing is left to finish: not in an
  // extraction, and not in IDLE with Cp charged (that case takes the forced extraction first).
  assign down_n = RSTN & ~(PD & ~ext & ~(armed & ready));
  assign clr1_n = RSTN & armed & ~ext2 & ~tmo;        // EXT1 ends when EXT2 starts
  assign clr2_n = RSTN & ~tmo & ~zc_end;              // EXT2 ends on ZC high
  assign zcs_n  = RSTN & ext1;
  assign tc_n   = RSTN & ext;
  assign vm_n   = RSTN & armed & ~tmo & ~zc_end;      // VM = 0 back in IDLE
  assign post_n = RSTN & ~clr & (POLP | POLN);         // stale latches cleared

  // ---- wake-up: CMPEN after 4 CLK, ARMED after 12 CLK with BIASOK ----
  // The NVC latches leave reset one CLK after ARMED: PARK's release kicks both beam terminals
  // ~0.1 V below VSS through the switches' gate capacitance, which would set both latches.
  always_ff @(posedge CLK or negedge down_n)
    if (!down_n) begin
      cnt     <= 4'd0;
      cmpen_q <= 1'b0;
      armed   <= 1'b0;
      nrst_q  <= 1'b0;
    end else begin
      if (cnt != 4'd11) cnt <= cnt + 4'd1;
      cmpen_q <= cmpen_q | (cnt == 4'd3);
      armed   <= armed | ((cnt == 4'd11) & BIASOK);
      nrst_q  <= armed;
    end

  // ---- triggers of EXT1 ----
  always_ff @(posedge PEAK or negedge clr1_n)
    if (!clr1_n) pkf <= 1'b0;
    else         pkf <= idle & ready & ~vm_q & ~VMON;   // PEAK blanked in VM mode

  always_ff @(negedge VMON or negedge clr1_n)
    if (!clr1_n) vmf <= 1'b0;
    else         vmf <= idle & ready & vm_q;

  always_ff @(posedge PD or negedge clr1_n)
    if (!clr1_n) pdf <= 1'b0;
    else         pdf <= idle & ready;                   // forced extraction before parking

  always_ff @(posedge VMON or negedge vm_n)
    if (!vm_n) vm_q <= 1'b0;
    else       vm_q <= idle;

  // ---- EXT1 -> EXT2 -> IDLE ----
  always_ff @(posedge ZC or negedge zcs_n)
    if (!zcs_n) zcs <= 1'b0;
    else        zcs <= 1'b1;

  always_ff @(negedge ZC or negedge clr2_n)
    if (!clr2_n) ext2 <= 1'b0;
    else         ext2 <= zcs;

  // ---- time-out: the second CLK rising edge inside EXT1 + EXT2 ----
  always_ff @(posedge CLK or negedge tc_n)
    if (!tc_n) tc1 <= 1'b0;
    else       tc1 <= 1'b1;

  always_ff @(posedge CLK or negedge down_n)
    if (!down_n) begin
      tmo <= 1'b0;
      ft  <= 1'b0;
    end else begin
      tmo <= tc1;                        // tc1 implies an extraction; lasts one CLK period
      ft  <= ft ^ tc1;
    end

  // ---- stale latches after an extraction (post) ----
  // post is set as EXT2 starts, so the old low terminal's latch, kept through EXT2, never
  // counts as a charged Cp (no PEAK trigger, PKRST held, and a PD-forced extraction parks at
  // once). The analog clears both latches with a pulse as ZEN falls (cell nclr), and post
  // clears once both POL are seen low, so harvesting needs no CLK edge. Both POL are low only
  // after that pulse, outside an extraction (the old low terminal's latch is kept through EXT1
  // and EXT2). post's reset must not depend on post itself: with down_n, tmo or ext in it, its
  // output reached its own reset through ready and down_n (for ext: through tmo and ext2's
  // clears), a loop on which OpenROAD's clock-tree step crashed.
  // With both latches set in IDLE (a missed half cycle), or if a clear pulse was lost, clr
  // takes NRST low for one CLK period from the next CLK edge.
  always_ff @(negedge ZC or negedge post_n)
    if (!post_n) post <= 1'b0;
    else         post <= post | zcs;

  always_ff @(posedge CLK or negedge down_n)
    if (!down_n) clr <= 1'b0;
    else         clr <= idle & (both | post);

  always_ff @(posedge ext1 or negedge down_n)
    if (!down_n) fa <= 1'b0;
    else         fa <= ft;

  // ---- outputs; EXT2 counts only once EXT1 has ended, so the switches change together ----
  // NRST stays high through EXT1 and EXT2: the old low terminal's NVC switch keeps that
  // terminal at VSS while SW3 takes the inductor current. (Released at EXT2's start, it let the
  // SW1/SW3 overlap pull the floating Cp ~0.2 V below VSS, and the old latch set again at
  // once.) The clear pulse at ZEN's fall releases it, after which only the terminal below VSS,
  // the next half cycle's low one, sets its latch again.
  logic e2;
  assign e2 = ext2 & ~ext1;

  assign REFEN = RSTN & (~PD | armed);
  assign CMPEN = cmpen_q;
  assign VMEN  = idle;
  assign ZEN   = ext;
  assign PKRST = ~armed | (~ext1 & (ext2 | ~ready));
  assign NRST  = nrst_q & ~tmo & ~clr;  // latches kept through EXT2 (see below)
  assign PARK  = ~armed;
  assign SW1P  = ext1 & POLN;
  assign SW1N  = ext1 & POLP;
  assign SW2   = ~e2;
  assign SW3   = ~ext1;
  assign SWR   = e2;
  assign ARMED = nrst_q;                // flagged once the NVC latches are released too
  assign VM    = vm_q;
  assign FAULT = ft ^ fa;

endmodule
