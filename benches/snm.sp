* snm.sp  hold butterfly of one cell at the retention rail
* Each VTC is taken with the other node released through 1e15 ohm, so the
* same cell, with the same mismatch draw, gives both halves of the butterfly.
* The second pair of sweeps puts the write bitlines at the other rail.

vvdd  vdd  0 {vret}
vvddp vddp 0 0
rwwl  wwl  0 1k
rrwl  rwl  0 1k
vwbl  wbl_s  0 {vret}
rwbl  wbl_s  wbl  10k
vwblb wblb_s 0 {vret}
rwblb wblb_s wblb 10k
crbl  rbl  0 50f

xcell wwl rwl wbl wblb rbl vdd vddp 0 etaram_cell

rq    xcell.q  nq  1e-3
vq    nq  0 0
rqb   xcell.qb nqb 1e15
vqb   nqb 0 0

.csparam vret_top = {vret}

.control
set num_threads=1
set wr_singlescale

* bitlines at the retention rail, as the keepers hold them
dc vq 0 $&vret_top 2m
wrdata snm_keep_q.txt v(xcell.qb)
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $&vret_top 2m
wrdata snm_keep_qb.txt v(xcell.q)

* bitlines at ground
alter vwbl dc = 0
alter vwblb dc = 0
dc vqb 0 $&vret_top 2m
wrdata snm_low_qb.txt v(xcell.q)
alter rqb = 1e15
alter rq = 1e-3
dc vq 0 $&vret_top 2m
wrdata snm_low_q.txt v(xcell.qb)
rusage everything
.endc
.end
