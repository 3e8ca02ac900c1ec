Marks of a short wake-up run for the measurement tests
* ==============================================================================
* wake_marks.sp             rail step, read-back and retention entry marks
* ==============================================================================
* Goes with wake_good.txt and wake_good.log: edges every 1000 ns from 1000
* to 10000 ns, WAKE at 1700 ns, READY after the edge at 6000 ns, codes 3,
* DOUT 0x5555 from 8300 ns and 0xaaaa from 9300 ns. Three cells are checked,
* and the replica cell is left out.

.ic v(vdd)={vret} v(vddh)={vddh} v(vddp)=0
.ic v(xc0_0.q)={vret} v(xc0_0.qb)=0
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vret}
.ic v(xci0_0.q)={vret} v(xci0_0.qb)=0
.ic v(xcr_0.q)=0 v(xcr_0.qb)={vret}

*@ step 2000
*@ cycle 8000 read 0x5555
*@ cycle 9000 read 0xaaaa
*@ sleep 10000 0xaaaa
.end
