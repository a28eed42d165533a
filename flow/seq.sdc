# Constraints of the sequencer (rtl/seq.sv), for the ORFS flow and for scripts/flow.sh's timing.
# Units: ns, pF. Behaviour: docs/interfaces.md, section "Sequencer behaviour".
#
# Clocks. CLK (32.768 kHz) clocks the wake-up count and the time-out. Every other flop is
# clocked by a comparator edge or by the trigger net ext1 (pkf | vmf | pdf). Physical events
# on those inputs are at least ~5 us apart in an extraction (VMON, ZC: rise to fall likewise);
# each is timed as a clock of 1000 ns, five times harder than the real spacing, and a flop on
# the falling edge gets half of that (500 ns).

set clk_period 30517.0
set evt_period 1000.0
set io_pct     0.2

create_clock -name CLK  -period $clk_period [get_ports CLK]
# PEAK rising: pkf.
create_clock -name PEAK -period $evt_period [get_ports PEAK]
# VMON falling: vmf; VMON rising: vm_q.
create_clock -name VMON -period $evt_period [get_ports VMON]
# ZC rising: zcs; ZC falling: ext2.
create_clock -name ZC   -period $evt_period [get_ports ZC]
# PD rising: pdf (the forced extraction before parking).
create_clock -name PD   -period $evt_period [get_ports PD]
# EXT1: the start of an extraction (ext1 = pkf | vmf | pdf) clocks fa alone. A clock does not
# pass through a flop, so without this one fa would be untimed. It is defined on fa's clock
# pin, found from fa's output net: the flow buffers and clones the driver of ext1 itself (a
# wide net), so a clock on that driver's pin does not survive into the routed netlist. The
# SDC stops if the pin is not found, rather than time less.
set fa_q [get_pins -of_objects [get_nets fa] -filter "direction == output"]
if { [llength $fa_q] != 1 } {
  error "seq.sdc: no single driver pin found on net fa"
}
set ext1_src [get_pins -of_objects [get_cells -of_objects $fa_q] -filter "name == CLK"]
if { [llength $ext1_src] != 1 } {
  error "seq.sdc: no single clock pin CLK on the flop that drives fa"
}
create_clock -name EXT1 -period $evt_period $ext1_src

# Crossings between the six clocks are safe by the order of events, not by timing:
# - CLK to the event clocks: armed and tmo (through idle, ready) feed the D of pkf, vmf, pdf,
#   vm_q; armed changes only at wake-up, while PKRST = 1 holds the peak detector and no
#   trigger can come, and tmo is high for one whole CLK period (30 us) in which NRST = 0 and
#   PKRST = 1 stop every trigger. ft (CLK) reaches fa (EXT1) only at the next extraction start,
#   which needs tmo low again, one CLK period after ft changed.
# - Event clocks to CLK: ext (pkf | vmf | pdf | ext2) clears tc1 and, with PD, the wake-up
#   flops; these are asynchronous clears that hold as levels until their cause ends, and the
#   D of the CLK flops does not depend on them (tc1's D is 1).
# - Between event clocks: each event's flop samples state that the previous event set at least
#   one extraction step (microseconds) earlier, and changes only after its own edge; no flop is
#   clocked by an edge that also releases its clear (see the header of rtl/seq.sv).
# Each clock's own paths (VMON rise to fall, ZC rise to fall, ports) stay timed.
set_clock_groups -asynchronous \
  -group CLK -group PEAK -group VMON -group ZC -group PD -group EXT1

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Ports: comparators and the switch drivers sit next to the macro; a 4x buffer drives each
# input and 10 fF loads each output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input and output delays: 20% of the period of the clock that samples or launches them.
# POLP, POLN: sampled by the trigger flops (PEAK, VMON falling, PD).
foreach c {PEAK VMON PD} {
  set_input_delay [expr {$io_pct * $evt_period}] -clock $c -add_delay [get_ports {POLP POLN}]
}
# BIASOK: sampled by armed (CLK).
set_input_delay [expr {$io_pct * $clk_period}] -clock CLK [get_ports BIASOK]
# RSTN: releases the clears of flops in every domain (recovery and removal).
foreach c {CLK PEAK VMON ZC PD EXT1} {
  if { $c eq "CLK" } { set p $clk_period } else { set p $evt_period }
  set_input_delay [expr {$io_pct * $p}] -clock $c -add_delay [get_ports RSTN]
}
# Outputs: launched in every domain; each is budgeted against the clock that launches it.
foreach c {CLK PEAK VMON ZC PD EXT1} {
  if { $c eq "CLK" } { set p $clk_period } else { set p $evt_period }
  set_output_delay [expr {$io_pct * $p}] -clock $c -add_delay [all_outputs]
}

# 5% on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
