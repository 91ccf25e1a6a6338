* ec_tap rail leakage: current from VDD to VSS through the tie cell
xtap vdd 0 ec_tap
vdd vdd 0 {vdd}

.control
op
let rail_leakage_pa = abs(i(vdd)) * 1e12
print rail_leakage_pa
.endc
.end
