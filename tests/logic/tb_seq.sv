// Self-checking bench of seq around a small behavioural model of the analog blocks.
// Runs on rtl/seq.sv and on the synthesised netlist (build/logic/seq_syn.v + cells_lib.v).
// Prints every failed check and, last, "failures = N" and "x_outputs = N".
//
// The model (times from docs/interfaces.md and the architecture's budgets, rounded):
//   core bias:  BIASOK rises bias_ns after CMPEN, falls with it
//   nvc:        POLP/POLN latches, set by the beam (tasks), cleared 100 ns after NRST falls;
//               low_p is the terminal below VSS now, whose latch sets again 100 ns after NRST
//               rises; EXT2's start (SW1/SW3 overlap) puts the other terminal below VSS and sets
//               its latch, so an extraction ends with both set; rest() is the beam at rest
//   nclr:       ZEN falling clears both latches for 400 ns (clr_pulse = 0: the pulse is lost)
//   pkd:        PEAK is held low while PKRST is high
//   vmdiode:    VMON follows the beam's request while VMEN is high, falls 50 ns after VMEN
//   zcd:        ZC = 0 while ZEN is low; in EXT1 high 200 ns after ZEN, low a quarter period
//               (tq_ns) later; in EXT2 high again after the flyback (tfly_ns)
`timescale 1ns/1ps
module tb_seq;
  logic RSTN = 1'b1, PD = 1'b1, CLK = 1'b0, BIASOK = 1'b0;
  logic PEAK = 1'b0, VMON = 1'b0, ZC = 1'b0, POLP = 1'b0, POLN = 1'b0;
  wire  REFEN, CMPEN, VMEN, ZEN, PKRST, NRST, PARK, SW1P, SW1N, SW2, SW3, SWR, ARMED, VM, FAULT;

  seq dut (.*);

  wire [14:0] out = {REFEN, CMPEN, VMEN, ZEN, PKRST, NRST, PARK, SW1P, SW1N, SW2, SW3, SWR, ARMED, VM, FAULT};

  integer failures = 0, x_outputs = 0, checks = 0;

  // ---------------- analog model ----------------
  localparam real TCLK = 1.0e9 / 32768.0;   // ns
  real bias_ns = 20000.0, tq_ns = 10000.0, tfly_ns = 2000.0;
  bit  clk_on = 1'b0;
  bit  zc_ext1 = 1'b1, zc_ext2 = 1'b1;      // 0: the zcd never answers in that phase
  bit  vmon_req = 1'b0;

  always begin
    #(TCLK / 2.0);
    if (clk_on) CLK = ~CLK; else CLK = 1'b0;
  end

  always @(posedge CMPEN) begin
    #(bias_ns);
    BIASOK = CMPEN;
  end
  always @(negedge CMPEN) BIASOK = 1'b0;

  // low_p: which terminal is below VSS now (1 = VP, 0 = VN, -1 = neither); after a clear, its
  // latch sets again as soon as NRST is high
  int low_p = -1;
  bit clr_pulse = 1'b1, pulse = 1'b0;
  wire nrst_a = NRST & ~pulse;             // the latches' reset as the analog sees it
  always @(negedge ZEN) if (clr_pulse) begin
    #20 pulse = 1'b1;
    #400 pulse = 1'b0;
  end
  always @(negedge nrst_a) begin
    #100;
    if (!nrst_a) begin POLP = 1'b0; POLN = 1'b0; end
  end
  always @(posedge nrst_a) begin
    #100;
    if (nrst_a && low_p == 1) POLP = 1'b1;
    if (nrst_a && low_p == 0) POLN = 1'b1;
  end
  // EXT2's start: the SW1/SW3 overlap pulls the old high terminal (the next low one) below VSS
  always @(posedge SWR) begin
    #30;
    if (SW3) begin
      low_p = POLP ? 0 : 1;
      if (nrst_a) begin if (low_p == 1) POLP = 1'b1; else POLN = 1'b1; end
    end
  end

  always @(posedge PKRST) PEAK = 1'b0;

  always @(vmon_req or VMEN) begin
    if (vmon_req && VMEN) VMON = 1'b1;
    else if (VMON) begin #50; if (!(vmon_req && VMEN)) VMON = 1'b0; end
  end

  always @(negedge ZEN) begin #20; ZC = 1'b0; end
  always @(posedge ZEN) begin
    #200;
    if (ZEN && (SW1P || SW1N) && zc_ext1) begin
      ZC = 1'b1;
      #(tq_ns);
      if (ZEN) ZC = 1'b0;
    end
  end
  always @(posedge SWR) begin
    #(tfly_ns);
    if (SWR && zc_ext2) ZC = 1'b1;
  end

  // the beam sets one NVC latch (its drain dipped below VSS); ignored while NRST is low
  task automatic beam(input bit p);
    low_p = p;
    if (nrst_a) begin if (p) POLP = 1'b1; else POLN = 1'b1; end
  endtask

  // the beam at rest: no terminal below VSS; the latches keep their state until NRST clears them
  task automatic rest();
    low_p = -1;
  endtask

  task automatic peak();
    if (!PKRST) PEAK = 1'b1;
  endtask

  // ---------------- checks ----------------
  // exp: one character a port in the order of the seq row, '-' = not judged; spaces ignored.
  //      REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT
  task automatic chk(input string tag, input string exp);
    int k = 14;
    string got = "";
    bit bad = 0;
    checks++;
    for (int n = 0; n < exp.len(); n++) begin
      if (exp[n] == " ") continue;
      if (out[k] !== 1'b0 && out[k] !== 1'b1) bad = 1;
      else if (exp[n] == "1" && out[k] !== 1'b1) bad = 1;
      else if (exp[n] == "0" && out[k] !== 1'b0) bad = 1;
      k--;
    end
    if (k != -1) begin $display("bench error: %s has a pattern of the wrong length", tag); bad = 1; end
    for (int n = 14; n >= 0; n--) got = {got, (out[n] === 1'b1) ? "1" : (out[n] === 1'b0) ? "0" : "x"};
    if (bad) begin
      failures++;
      $display("FAIL %-34s t=%0.0f ns  got %s  want %s", tag, $realtime, got, exp);
    end
  endtask

  always @(out) for (int n = 0; n < 15; n++) if (out[n] !== 1'b0 && out[n] !== 1'b1 && RSTN === 1'b1 && $realtime > 0) x_outputs++;

  //                        RCVZ PNP 11 23R A V F
  localparam string PARKED0 = "00 0 0 1 0 1 00 110 0 0 0";
  localparam string WAKE1   = "10 0 0 1 0 1 00 110 0 0 0";   // REFEN only
  localparam string WAKE2   = "11 0 0 1 0 1 00 110 0 0 0";   // REFEN and CMPEN
  localparam string IDLE_R  = "11 1 0 1 1 0 00 110 1 0 0";   // IDLE, PKRST = 1 (no POL)
  localparam string IDLE_C  = "11 1 0 0 1 0 00 110 1 0 0";   // IDLE, Cp charged (one POL)

  task automatic clks(input int n);
    repeat (n) @(posedge CLK);
    #1;
  endtask

  task automatic wake_up();
    PD = 1'b0;
    #1 chk("wake: REFEN at once", WAKE1);
    clk_on = 1'b1;
    clks(3);  chk("wake: no CMPEN after 3 CLK", WAKE1);
    clks(1);  chk("wake: CMPEN after 4 CLK", WAKE2);
    clks(7);  chk("wake: not armed after 11 CLK", WAKE2);
    clks(1);  chk("wake: PARK released after 12 CLK, latches still reset", "11 1 0 1 0 0 00 110 0 0 0");
    clks(1);  chk("wake: latches released and ARMED one CLK later", IDLE_R);
  endtask

  // one extraction from EXT1 on; sw1 = "10" (SW1P) or "01" (SW1N)
  task automatic extraction(input string tag, input string sw1, input bit vm);
    string e1 = {"11 0 1 0 1 0 ", sw1, " 100 1 ", vm ? "1" : "0", " -"};
    string e2 = {"11 0 1 1 1 0 00 011 1 ", vm ? "1" : "0", " 0"};
    #1 chk({tag, ": EXT1"}, e1);
    wait (ZC === 1'b1);
    #50 chk({tag, ": EXT1 with ZC high"}, e1);
    wait (ZC === 1'b0);
    #1 chk({tag, ": EXT2 on ZC falling"}, e2);
    #500 chk({tag, ": EXT2 holds, NVC kept"}, e2);
    wait (ZC === 1'b1);
    #1 chk({tag, ": IDLE on ZC high, both POL, PKRST high"}, "11 1 0 1 1 0 00 110 1 0 0");
    #1000 chk({tag, ": clear pulse, new low terminal's latch only, no CLK"}, IDLE_C);
  endtask

  initial begin
    // ---- RSTN parks without CLK (flops start unknown; RSTN falls at 10 ns) ----
    #10 RSTN = 1'b0;
    #990 chk("RSTN low: parked", PARKED0);
    PD = 1'b0;
    #1000 chk("RSTN low, PD low: parked", PARKED0);
    PD = 1'b1;
    RSTN = 1'b1;
    #1000 chk("PD high: parked", PARKED0);

    // ---- wake-up ----
    wake_up();

    // ---- SECE half cycle: VP low (POLP), PEAK ----
    #5000 beam(1);
    #1 chk("SECE: POLP sets, PKRST released", IDLE_C);
    #20000 peak();
    extraction("SECE", "01", 1'b0);
    if (POLP || !POLN) begin failures++; $display("FAIL after EXT2: want POLN only (the new low terminal)"); end

    // ---- VM half cycle: VN low (POLN), VMON plateau ----
    #5000 beam(0);
    #1 chk("VM: POLN sets", IDLE_C);
    #2000 vmon_req = 1'b1;
    #1 chk("VM: VMON high sets VM", "11 1 0 0 1 0 00 110 1 1 0");
    #2000 peak();
    #1 chk("VM: PEAK blanked while VMON high", "11 1 0 0 1 0 00 110 1 1 0");
    #20000 vmon_req = 1'b0;
    #49 chk("VM: before VMON falls", "11 1 0 0 1 0 00 110 1 1 0");
    #2 extraction("VM", "10", 1'b1);
    chk("VM: VM cleared in IDLE", IDLE_C);   // POLP: the new low terminal's latch

    // ---- CLK stopped after ARMED: two extractions, cleared by the pulse alone ----
    clk_on = 1'b0;
    #20000 peak();
    extraction("no CLK 1", "01", 1'b0);
    #20000 peak();
    extraction("no CLK 2", "10", 1'b0);
    clk_on = 1'b1;
    clks(1); chk("no CLK: CLK back, nothing to clear", IDLE_C);

    // ---- a lost clear pulse: the next CLK edge clears the stale latches ----
    clr_pulse = 1'b0;
    #20000 peak();
    #1 chk("lost pulse: EXT1", "11 0 1 0 1 0 01 100 1 0 0");
    wait (ZC === 1'b1); wait (ZC === 1'b0); wait (ZC === 1'b1);
    #1000 chk("lost pulse: both POL, PKRST held", "11 1 0 1 1 0 00 110 1 0 0");
    clks(1); chk("lost pulse: NRST low from the next CLK", "11 1 0 1 0 0 00 110 1 0 0");
    clks(1); #300 chk("lost pulse: new low terminal's latch only", IDLE_C);
    clr_pulse = 1'b1;
    #20000 peak();
    extraction("after the lost pulse", "10", 1'b0);   // leaves POLP set, as after the VM case

    // ---- ZC high before EXT1 is not "seen in EXT1": its fall must not start EXT2 ----
    #5000 beam(1);                   // VP low: its latch is already set since the VM extraction
    ZC = 1'b1;                       // out of contract: ZC high while ZEN is low
    #20000 peak();
    #1 chk("ZC seen: EXT1", "11 0 1 0 1 0 01 100 1 0 -");
    #100 ZC = 1'b0;
    #1 chk("ZC seen: falling ZC unseen high ignored", "11 0 1 0 1 0 01 100 1 0 -");
    wait (ZC === 1'b1);              // the model's zcd answers now
    #1 chk("ZC seen: EXT1 with ZC seen", "11 0 1 0 1 0 01 100 1 0 -");
    wait (ZC === 1'b0);
    #1 chk("ZC seen: EXT2", "11 0 1 1 1 0 00 011 1 0 0");
    wait (ZC === 1'b1);
    #1 chk("ZC seen: back in IDLE, both POL", "11 1 0 1 1 0 00 110 1 0 0");
    #1000 chk("ZC seen: clear pulse, new low terminal's latch", IDLE_C);

    // ---- time-out in EXT1: the zcd never answers ----
    // POLN is left set by the last extraction; VP low before any PEAK is a missed half cycle:
    // both set, NRST clears them for one CLK period, and POLP (VP still below VSS) sets again
    // before the PEAK
    @(posedge CLK);
    #2000 beam(1);
    clks(2); #300;                   // the clear takes one CLK period from the next CLK edge
    zc_ext1 = 1'b0;
    #1000 peak();
    #1 chk("time-out: EXT1", "11 0 1 0 1 0 01 100 1 0 0");
    clks(1); chk("time-out: still EXT1 after 1 CLK", "11 0 1 0 1 0 01 100 1 0 0");
    clks(1); chk("time-out: IDLE parked, NRST low, FAULT", "11 1 0 1 0 0 00 110 1 0 1");
    rest();                          // the beam at rest: the time-out's NRST pulse clears POLP for good
    clks(1); chk("time-out: NRST back after 1 CLK", "11 1 0 1 1 0 00 110 1 0 1");
    zc_ext1 = 1'b1;
    #2000 beam(0);
    #1 chk("time-out: FAULT held in IDLE", "11 1 0 0 1 0 00 110 1 0 1");
    #1000 peak();
    #1 chk("time-out: FAULT cleared at EXT1", "11 0 1 0 1 0 10 100 1 0 0");
    wait (ZC === 1'b1); wait (ZC === 1'b0); wait (ZC === 1'b1);
    #1 chk("time-out: next extraction ends, both POL", "11 1 0 1 1 0 00 110 1 0 0");
    clks(2); #300;

    // ---- time-out in EXT2: the flyback end is never seen ----
    // POLP is left set by the last extraction; VN low first is a missed half cycle (POLN only)
    @(posedge CLK);
    #2000 beam(0);
    clks(2); #300;                   // the clear takes one CLK period from the next CLK edge
    zc_ext2 = 1'b0;
    #1000 peak();
    wait (ZC === 1'b1); wait (ZC === 1'b0);
    #1 chk("time-out EXT2: in EXT2", "11 0 1 1 1 0 00 011 1 0 0");
    clks(2); chk("time-out EXT2: IDLE, NRST low, FAULT", "11 1 0 1 0 0 00 110 1 0 1");
    zc_ext2 = 1'b1;
    // EXT2 had started (post), but the time-out's NRST period cleared both latches: no second
    // clear period follows
    clks(1); chk("time-out EXT2: NRST back after one CLK", "11 1 0 1 1 0 00 110 1 0 1");
    #300 chk("time-out EXT2: VN below VSS sets POLN", "11 1 0 0 1 0 00 110 1 0 1");

    // ---- both POL high in IDLE: a missed half cycle ----
    #3000 beam(1); beam(0);
    #1 chk("both POL: PKRST high", "11 1 0 1 1 0 00 110 1 0 1");
    PEAK = 1'b1;                     // out of contract while PKRST is high: must not trigger
    #50 chk("both POL: PEAK ignored", "11 1 0 1 1 0 00 110 1 0 1");
    PEAK = 1'b0;
    clks(1); chk("both POL: NRST low from the next CLK", "11 1 0 1 0 0 00 110 1 0 1");
    clks(1); #1 chk("both POL: cleared, NRST back after one CLK", "11 1 0 1 1 0 00 110 1 0 1");
    #300 chk("both POL: VN still below VSS sets POLN", "11 1 0 0 1 0 00 110 1 0 1");

    // ---- PD rising in EXT1: the extraction finishes, then parked ----
    #3000 beam(0);
    #1000 peak();
    #1 chk("PD in EXT1: EXT1", "11 0 1 0 1 0 10 100 1 0 0");
    #3000 PD = 1'b1;
    #1 chk("PD in EXT1: still EXT1, biases up", "11 0 1 0 1 0 10 100 1 0 0");
    wait (ZC === 1'b0);
    #1 chk("PD in EXT1: EXT2", "11 0 1 1 1 0 00 011 1 0 0");
    wait (ZC === 1'b1);
    #1 chk("PD in EXT1: parked, biases off", PARKED0);
    #50000 chk("PD in EXT1: stays parked", PARKED0);

    // ---- PD on the VM plateau: forced extraction, then parked ----
    // (the last extraction before the park left post set: the first CLK period in IDLE
    // clears it, as after any extraction)
    wake_up();
    clks(2);
    #5000 beam(1);
    #2000 vmon_req = 1'b1;
    #1 chk("PD on VM: VM plateau", "11 1 0 0 1 0 00 110 1 1 0");
    #5000 PD = 1'b1;
    #1 chk("PD on VM: forced EXT1", "11 0 1 0 1 0 01 100 1 1 0");
    wait (ZC === 1'b1);
    wait (ZC === 1'b0);
    #1 chk("PD on VM: EXT2", "11 0 1 1 1 0 00 011 1 1 0");
    wait (ZC === 1'b1);
    #1 chk("PD on VM: parked, biases off", PARKED0);
    vmon_req = 1'b0;
    #(3 * TCLK) chk("PD on VM: stays parked", PARKED0);

    // ---- PD in IDLE with PKRST = 1: parked at once ----
    // the beam at rest while parked (NRST low has cleared both latches): no POL after wake-up
    rest();
    wake_up();
    #5000 PD = 1'b1;
    #1 chk("PD in IDLE, PKRST=1: parked at once", PARKED0);

    // ---- BIASOK late: ARMED waits for it ----
    bias_ns = 500000.0;
    PD = 1'b0;
    clks(12); chk("late BIASOK: not armed at 12 CLK", WAKE2);
    wait (BIASOK === 1'b1);
    clks(1); chk("late BIASOK: PARK released on the next CLK", "11 1 0 1 0 0 00 110 0 0 0");
    clks(1); chk("late BIASOK: latches released and ARMED one CLK later", IDLE_R);
    bias_ns = 20000.0;
    PD = 1'b1;
    #1 chk("late BIASOK: PD parks", PARKED0);

    // ---- missing CLK: stays parked and unarmed ----
    clk_on = 1'b0;
    #100 RSTN = 1'b0;
    #100 RSTN = 1'b1;
    PD = 1'b0;
    #1000000 chk("no CLK: parked, unarmed", WAKE1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  initial begin
    #50_000_000;
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule
