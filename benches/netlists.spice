* Netlists that every bench reads
.include ../netlist/coquia.spice
.include ../build/seq/cfia_seq_routed.spice
.include ../build/cells/cfia_bias.spice
.include ../build/cells/cfia_input.spice
.include ../build/cells/cfia_output.spice
.include ../build/cells/cfia_cmfb.spice
.include ../build/cells/cfia_testnet.spice
.include ../build/cells/cfia_demod.spice
.include probe.spice
.include rig.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
