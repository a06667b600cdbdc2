# Sequencer constraints at the 8 MHz bench clock
current_design odic_sequencer

set period 125.0
create_clock -name clk -period $period [get_ports clk]

# Bench edges are 1 ns
set_input_transition 1.0 [all_inputs]

# Every path is timed 5 % slow and 5 % fast, in the flow's repair too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The latch decides within 60 ns of fire at ss cold, and fire leaves this block a
# few ns after the edge that starts phase B, so cmp_p and cmp_n settle by 70 ns.
# They can change just after an edge (fire falls and the latch resets), so no
# minimum delay is counted on.
set_input_delay -clock clk -max 70.0 [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -min 0.0 [get_ports {cmp_p cmp_n}]

# en comes from a register of the microcontroller on the same clock, which gets
# half the period for its clock-to-output and wiring. rst_n is asserted at any
# time but must be released by such a register too, so the release is timed
# against every flop's recovery and removal.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {en rst_n}]

# res8 is a static pin, but it is timed like en, so that a register on the same
# clock may drive it too
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports res8]
set_input_delay -clock clk -min 0.0 [get_ports res8]

# The controls enter the macro through its own buffers (about 5 fF of gate each,
# plus wiring). The DAC and preamplifier take about 122 ns of a 125 ns phase, so
# every control must arrive within 3 ns of its edge. The macro samples none of
# them on clk, so there is no hold requirement.
set controls [get_ports {trk top_cm top_short cal_a cal_fb fire mode8 dac[*]}]
set_load 0.02 $controls
set_output_delay -clock clk -max [expr {$period - 3.0}] $controls
set_output_delay -clock clk -min 0.0 $controls

# The result goes to a register of the microcontroller on the same clock, which
# gets half the period, through up to 50 fF of input and wiring
set result [get_ports {code[*] done unresolved}]
set_load 0.05 $result
set_output_delay -clock clk -max [expr {$period / 2}] $result
set_output_delay -clock clk -min 0.0 $result
