# Clocks of the pipe block at the characterised PHI frequency, 100 MHz
set period 10.0
set io_delay [expr {$period * 0.2}]

# CK rises at the start of PHI's crest. PHI's edges are its 50% crossings,
# where the TSEL Liberty times the latches: the ramp crosses 50% T/8 before
# the crest and again 3T/8 after CK, at the middle of the falling ramp.
create_clock -name CK -period $period [get_ports CK]
create_clock -name PHI -period $period \
    -waveform [list [expr {$period * 7 / 8}] [expr {$period * 11 / 8}]] [get_ports PHI]
# PHI is ideal, so STA takes its 20 to 80% ramp time from here: 1.5 ns for a T/4 ramp
set_clock_transition 1.5 [get_clocks PHI]

# PHI is a power clock, driven by its resonant generator and never buffered
set_ideal_network [get_ports PHI]

# Ports
set_input_delay $io_delay -clock CK [get_ports {D[*] SI SE DE RN}]
set_output_delay $io_delay -clock CK [get_ports {Q[*] SO V}]
