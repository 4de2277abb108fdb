# Synthesis of cfia_seq onto the sg13g2 standard cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/seq/cfia_seq.json
if {[info exists ::env(SEQ_JSON)]} { set output $::env(SEQ_JSON) }

read_slang rtl/cfia_seq.sv rtl/cfia_lo.sv
hierarchy -check -top cfia_seq
synth -top cfia_seq -flatten

read_liberty -lib $liberty
dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $liberty
abc -liberty $liberty
opt_clean

# tie cells for constants
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_json $output
