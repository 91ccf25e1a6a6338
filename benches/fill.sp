* ec_fill_1 and ec_fill_2 rail leakage: current from VDD to VSS through each filler
xfill1 vdd1 0 ec_fill_1
xfill2 vdd2 0 ec_fill_2
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

.control
op
let fill_1_rail_leakage_pa = abs(i(vdd1)) * 1e12
let fill_2_rail_leakage_pa = abs(i(vdd2)) * 1e12
print fill_1_rail_leakage_pa
print fill_2_rail_leakage_pa
.endc
.end
