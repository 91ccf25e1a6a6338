* tsel_hold with tsel_pao21 from its schematic, for a configuration whose library lacks the cell
.include ../../cells/tsel_pao21/tsel_pao21.spice
.include ../tsel_hold.sp
