# sar_logic to kit gates, written as a SPICE subcircuit for the whole-converter bench
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SYNTH_OUT)

read_liberty -lib $liberty
read_slang -DSYNTHESIS rtl/sar_logic.sv
hierarchy -check -top sar_logic

synth -top sar_logic -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_* -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
check -assert

write_verilog -noattr $out/sar_logic.v
write_json $out/sar_logic.json
