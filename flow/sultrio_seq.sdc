# sultrio_seq: tester clock, tester inputs and the transmitter's gates as loads
current_design sultrio_seq

create_clock -name tck -period 20 [get_ports tck]
set_clock_uncertainty 0.25 [get_clocks tck]

# The tester moves TEST, RST_N and EN up to 2 ns after TCK, through a pad with slow edges.
set_input_delay -clock tck -max 2 [get_ports {rst_n test en}]
set_input_delay -clock tck -min 0 [get_ports {rst_n test en}]
set_input_transition 0.5 [all_inputs]

# TEST and RST_N set or clear the flops asynchronously. Their release can move only C at the
# next edge, and either outcome is a legal state, so recovery and removal are not timed.
set_false_path -from [get_ports {test rst_n}] -to [all_registers]

# The transmitter reads each state for 20 ns. Outputs settle within half of it.
set_output_delay -clock tck -max 10 [all_outputs]
set_output_delay -clock tck -min 0 [all_outputs]

# Loads are gate charge over swing at tt, 1.8 V, plus 20 fF of wire (40 fF where a net reaches
# three drivers): ring_en the replica bias's tail switch, force_en four gates in each of three
# drivers, each force bit two gates in its driver, each sel the core's sense inverter and pass gate.
set_load 0.273 [get_ports ring_en]
set_load 0.055 [get_ports force_en]
set_load 0.023 [get_ports {force[*]}]
set_load 0.027 [get_ports {sel[*]}]
