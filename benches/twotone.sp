Two-tone bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc
.param arf2 = {arf}

.include replica.inc

* sink replica for the saturation voltage
* The same device as a load's sink. Its gate and drain are driven by ideal
* sources that copy the DUT's sink gate and the mean of the four outputs, so
* that the replica loads neither the sinks' gate filter nor the outputs. A
* sink gate net that the bench cannot reach is a floating node, and the
* operating point fails.
xrepsink repsinkd repsinkg 0 0 sg13_lv_nmos w=150u l=1.5u ng=10
erepsinkg repsinkg 0 xdut.vsink 0 1
brepsinkd repsinkd 0 v = (v(bbip) + v(bbin) + v(bbqp) + v(bbqn)) / 4

.save v(lo2ip) v(lo2in) v(lo2qp) v(lo2qn)

.control
set num_threads=1

* Run both tones at the drive's -40 dBm each
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
let lo2_ip = v(lo2ip)
let lo2_in = v(lo2in)
let lo2_qp = v(lo2qp)
let lo2_qn = v(lo2qn)

* Spread the replicas' values at the end of the run over the time axis
let vth_sw = 0 * time + @n.xrep.nsg13_lv_pmos[vth]
let vdss_sink = 0 * time + @n.xrepsink.nsg13_lv_nmos[vdss]
write twotone.raw src_p src_n bb_ip bb_in bb_qp bb_qn lo2_ip lo2_in lo2_qp lo2_qn vth_sw vdss_sink
.endc
.end
