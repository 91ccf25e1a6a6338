* divider: one operating point, printed
v1 top 0 1.2
r1 top middle 1k
r2 middle 0 3k
.control
op
let middle = v(middle)
print middle
quit
.endc
.end
