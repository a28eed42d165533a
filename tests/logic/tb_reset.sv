// Reset test of seq: every flop starts unknown (no initial values), CLK is stopped, and one
// RSTN pulse must leave no output X or Z, with the parked values, whatever the other inputs do
// afterwards without CLK. Runs on rtl/seq.sv and on the synthesised netlist.
// Prints "x_outputs = N" (outputs X or Z at a sample after RSTN fell) and "failures = N".
`timescale 1ns/1ps
module tb_reset;
  logic RSTN = 1'b1, PD = 1'b0, CLK = 1'b0, BIASOK = 1'b1;
  logic PEAK = 1'b0, VMON = 1'b0, ZC = 1'b0, POLP = 1'b1, POLN = 1'b0;
  wire  REFEN, CMPEN, VMEN, ZEN, PKRST, NRST, PARK, SW1P, SW1N, SW2, SW3, SWR, ARMED, VM, FAULT;

  seq dut (.*);

  wire [14:0] out = {REFEN, CMPEN, VMEN, ZEN, PKRST, NRST, PARK, SW1P, SW1N, SW2, SW3, SWR, ARMED, VM, FAULT};
  integer x_outputs = 0, failures = 0, unknown_before = 0;

  // parked, REFEN aside: CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT
  //                          0     0    0   1     0    1    0    0    1   1   0   0     0  0
  localparam [13:0] PARKED = 14'b00010100110000;

  task automatic sample(input string tag);
    int xs = 0;
    for (int n = 0; n < 15; n++) if (out[n] !== 1'b0 && out[n] !== 1'b1) xs++;
    x_outputs += xs;
    if (out[13:0] !== PARKED || out[14] !== (RSTN & ~PD)) begin
      failures++;
      $display("FAIL %-28s t=%0t got %b", tag, $realtime, out);
    end
  endtask

  initial begin
    #100;
    for (int n = 0; n < 15; n++) if (out[n] !== 1'b0 && out[n] !== 1'b1) unknown_before++;
    $display("outputs unknown before RSTN = %0d", unknown_before);
    RSTN = 1'b0;
    #1   sample("RSTN low");
    #99  sample("RSTN low, later");
    RSTN = 1'b1;
    #1   sample("RSTN released, PD low");
    // comparator inputs move while parked and CLK is stopped: nothing may start
    PEAK = 1'b1; #10 sample("PEAK");
    VMON = 1'b1; #10 sample("VMON high");
    VMON = 1'b0; #10 sample("VMON low");
    ZC = 1'b1;   #10 sample("ZC high");
    ZC = 1'b0;   #10 sample("ZC low");
    POLN = 1'b1; #10 sample("both POL");
    PD = 1'b1;   #10 sample("PD high");
    PD = 1'b0;   #10 sample("PD low");
    #10000       sample("no CLK");
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule
