# Verilog models of the kit's stdcells, written from the typical Liberty's functions, for
# Verilator and Icarus (the kit's own Verilog models use UDPs, which Verilator cannot read).
# Only the cells that build/logic/seq_syn.v instantiates. Run from the project root after
# scripts/seq_syn.tcl: yosys -c scripts/cells_lib.tcl ; writes build/logic/cells_lib.v
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set fh [open build/logic/seq_syn.v r]
set used [lsort -unique [regexp -all -inline {sg13g2_\w+} [read $fh]]]
close $fh

read_liberty -ignore_miss_func $lib
# Keep the used cells; each is a module whose body is its Liberty function.
select -set keep {*}$used
delete @keep %n
write_verilog -noattr build/logic/cells_lib.v
