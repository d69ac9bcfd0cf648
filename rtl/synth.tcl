# Sequencer synthesis to sg13g2 cells

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rtl/sequencer_gates.v

# Read the cells and the design
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# Map to generic logic
yosys synth -top sequencer -flatten
yosys opt_clean -purge

# Map flops and logic to the kit
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Stop on anything left unmapped
yosys delete t:\$scopeinfo
yosys select -assert-none t:\$*
yosys select -assert-count 2 t:sg13g2_dlygate4sd3_1
yosys select -assert-count 1 t:sg13g2_lgcp_1

# Report and write
yosys tee -o build/rtl/sequencer_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
