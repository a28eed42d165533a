// seq_io: seq with one input vector and one output vector, for Verilator and d_cosim.
// ngspice's vlnggen orders a module's ports as Verilator lists them, not as declared, so
// the ports are two vectors. d_cosim takes vector bits most significant first: d_in[0] is
// RSTN and d_out[0] is REFEN, the order of the seq row in docs/interfaces.md.
module seq_io (
  input  logic [8:0]  i,   // RSTN PD CLK PEAK VMON ZC POLP POLN BIASOK
  output logic [14:0] o    // REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT
);
  seq u_seq (
    .RSTN(i[8]), .PD(i[7]), .CLK(i[6]), .PEAK(i[5]), .VMON(i[4]), .ZC(i[3]),
    .POLP(i[2]), .POLN(i[1]), .BIASOK(i[0]),
    .REFEN(o[14]), .CMPEN(o[13]), .VMEN(o[12]), .ZEN(o[11]), .PKRST(o[10]), .NRST(o[9]),
    .PARK(o[8]), .SW1P(o[7]), .SW1N(o[6]), .SW2(o[5]), .SW3(o[4]), .SWR(o[3]),
    .ARMED(o[2]), .VM(o[1]), .FAULT(o[0])
  );
endmodule
