# Routed block against its netlist; the cells come from the kit's SPICE
set layout [readnet spice odic_sequencer.spice]
set source [readnet spice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog odic_sequencer.v $source
lvs "$layout odic_sequencer" "$source odic_sequencer" \
    $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.rpt -json
