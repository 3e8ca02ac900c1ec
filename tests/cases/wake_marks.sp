Marks of a short wake-up run for the measurement tests
* ==============================================================================
* wake_marks.sp             rail step, read-back and retention entry marks
* ==============================================================================
* Goes with wake_good.txt: edges every 1000 ns from 1000 to 10000 ns, WAKE
* at 1700 ns, READY after the edge at 6000 ns, codes 3, DOUT 0x5555 from
* 8300 ns and 0xaaaa from 9300 ns.

*@ step 2000
*@ cycle 8000 read 0x5555
*@ cycle 9000 read 0xaaaa
*@ sleep 10000 0xaaaa
.end
