# Synthesis of rtl/seq.sv to the kit's sg13g2_stdcell (typical 1.2 V Liberty).
# Run from the project root: yosys -c scripts/seq_syn.tcl  (TMPDIR=/tmp: abc hangs otherwise)
# Writes build/logic/seq_syn.v (mapped netlist) and build/logic/seq_syn.stat.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
# No delay cells, no hold cell, no scan flops: abc and dfflibmap pick only plain logic and
# flops with an asynchronous reset.
set dont {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_sighold
          sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
          sg13g2_lgcp_1 sg13g2_slgcp_1}
set dont_args {}
foreach c $dont { lappend dont_args -dont_use $c }

# The cells as blackboxes, so that check knows their pin directions.
read_liberty -lib $lib
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten
# No latch may come out of the RTL.
select -assert-none t:\$_DLATCH*_ t:\$dlatch*
dfflibmap -liberty $lib {*}$dont_args
abc -liberty $lib {*}$dont_args
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o $out/seq_syn.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/seq_syn.v
