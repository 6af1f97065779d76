pin charge of each input rail of sabl_and2_1

* DEVICE UNDER TEST
Xdut A A_N B B_N CLK X X_N VGND VNB VPB VPWR sabl_and2_1

* SUPPLIES
Vpwr VPWR 0 {vdd}
Vpb VPB 0 {vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* OUTPUT LOADS
Cx X 0 2f
Cxn X_N 0 2f

* CLOCK
* pw 1.95n gives 50% duty between edge midpoints
Vclk CLK 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)

* INPUT RAILS
* AB per cycle: 00 11 10 01 00
* the first 00 is not measured: it settles inner nodes that float after the operating point
* (about 0.07 fC on the first edge), and puts each measured cycle after its repeated-sequence predecessor
Va A 0 PWL(0 0 6.1n 0 6.15n {vdd} 8n {vdd} 8.05n 0
+ 10.1n 0 10.15n {vdd} 12n {vdd} 12.05n 0)
Van A_N 0 PWL(0 0 2.1n 0 2.15n {vdd} 4n {vdd} 4.05n 0
+ 14.1n 0 14.15n {vdd} 16n {vdd} 16.05n 0
+ 18.1n 0 18.15n {vdd} 20n {vdd} 20.05n 0)
Vb B 0 PWL(0 0 6.1n 0 6.15n {vdd} 8n {vdd} 8.05n 0
+ 14.1n 0 14.15n {vdd} 16n {vdd} 16.05n 0)
Vbn B_N 0 PWL(0 0 2.1n 0 2.15n {vdd} 4n {vdd} 4.05n 0
+ 10.1n 0 10.15n {vdd} 12n {vdd} 12.05n 0
+ 18.1n 0 18.15n {vdd} 20n {vdd} 20.05n 0)

* TRANSIENT
.tran 1p 22n

* CHARGE PER RISING EDGE
* coulombs; a source current is positive into its plus node
* Each window runs from the start of the rise to the start of the fall, because gate charge
* keeps flowing after the ramp while the inner nodes discharge.
.meas tran ia_b1 integ i(va) from=6.1n to=8n
.meas tran ia_b0 integ i(va) from=10.1n to=12n
.meas tran ian_b1 integ i(van) from=14.1n to=16n
.meas tran ian_b0 integ i(van) from=18.1n to=20n
.meas tran ib_a1 integ i(vb) from=6.1n to=8n
.meas tran ib_a0 integ i(vb) from=14.1n to=16n
.meas tran ibn_a1 integ i(vbn) from=10.1n to=12n
.meas tran ibn_a0 integ i(vbn) from=18.1n to=20n

* DELIVERED CHARGE
.meas tran qa_b1_fc param='-1e15*ia_b1'
.meas tran qa_b0_fc param='-1e15*ia_b0'
.meas tran qan_b1_fc param='-1e15*ian_b1'
.meas tran qan_b0_fc param='-1e15*ian_b0'
.meas tran qb_a1_fc param='-1e15*ib_a1'
.meas tran qb_a0_fc param='-1e15*ib_a0'
.meas tran qbn_a1_fc param='-1e15*ibn_a1'
.meas tran qbn_a0_fc param='-1e15*ibn_a0'

* PAIR AVERAGES
.meas tran qa_fc param='(qa_b1_fc+qa_b0_fc)/2'
.meas tran qan_fc param='(qan_b1_fc+qan_b0_fc)/2'
.meas tran qb_fc param='(qb_a1_fc+qb_a0_fc)/2'
.meas tran qbn_fc param='(qbn_a1_fc+qbn_a0_fc)/2'

* TRUE MINUS FALSE
.meas tran da_ff param='(qa_fc-qan_fc)/vdd'
.meas tran db_ff param='(qb_fc-qbn_fc)/vdd'
.meas tran ea_fj param='(qa_fc-qan_fc)*vdd'
.meas tran eb_fj param='(qb_fc-qbn_fc)*vdd'

* WORST SINGLE VECTOR
.meas tran qa_max_fc param='max(max(qa_b1_fc,qa_b0_fc),max(qan_b1_fc,qan_b0_fc))'
.meas tran qa_min_fc param='min(min(qa_b1_fc,qa_b0_fc),min(qan_b1_fc,qan_b0_fc))'
.meas tran qb_max_fc param='max(max(qb_a1_fc,qb_a0_fc),max(qbn_a1_fc,qbn_a0_fc))'
.meas tran qb_min_fc param='min(min(qb_a1_fc,qb_a0_fc),min(qbn_a1_fc,qbn_a0_fc))'
.meas tran ea_worst_fj param='(qa_max_fc-qa_min_fc)*vdd'
.meas tran eb_worst_fj param='(qb_max_fc-qb_min_fc)*vdd'

.end
