# cabimon_ctrl: synthesis on the kit's standard cells, for the leakage sum
# Run as: yosys -c flow/synth.tcl, from the project's root.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# Cells that the stock flow leaves out too
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
  lappend dont_use -dont_use $cell
}

# Read and map
read_liberty -lib $lib
read_slang rtl/cabimon_ctrl.sv --top cabimon_ctrl
synth -top cabimon_ctrl -flatten
dfflibmap -liberty $lib {*}$dont_use
opt_clean
abc -liberty $lib {*}$dont_use
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check and write
check -assert
tee -q -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/cabimon_ctrl.v
