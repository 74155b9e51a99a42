nfet_unit operating point in the 4 : 4 mirror

* 10 uA shared by four diode-connected units
Vsup vdd 0 1.8
Iunit vdd d 2.5u
X1 d d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4

.control
set num_threads=1
op
let gm_over_id = @m.x1.msky130_fd_pr__nfet_01v8[gm] / @m.x1.msky130_fd_pr__nfet_01v8[id]
print gm_over_id
.endc

.end
