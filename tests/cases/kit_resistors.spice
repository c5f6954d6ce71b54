* resistor models laid out as the kit's, a fixed-width wrapper around a scalable model

.param tc1body = 0.5e-3
.param tc2body = 1.0e-6  tc1head = 0.0

.subckt sky130_fd_pr__res_high_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=2.85 mult=mult
.ends sky130_fd_pr__res_high_po_2p85

.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param leff = {l+0.25}
rhead r0 rb rhead_model w = {w} l = 1
rbody rb r1 rbody_model w = {w} l = {leff}
.model rhead_model r
+ rsh = 350
.model rbody_model r
+ rsh = {320*(1+0.0)}   ; body sheet resistance
* + tc1 = 9.9e-3
+ tc1 = {tc1body} tc2 = {tc2body} tnom = 30
.ends sky130_fd_pr__res_high_po
