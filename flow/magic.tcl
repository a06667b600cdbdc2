# Magic's full DRC of the routed block, then its extraction for LVS
gds read $::env(SEQ_GDS)
load odic_sequencer
select top cell

drc euclidean on
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "magic: [llength $boxes] x $why"
    incr count [llength $boxes]
}
puts "magic_drc = $count"

extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o odic_sequencer.spice
quit -noprompt
