* ----------------------------------------------------------------------------
* sources.sp  supply, reference, code bits, clock and 50-ohm ports
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

* supply and reference
vsupply vdd 0 {vdd}
iref    iref 0 20u

* code bits and enable, from logic-level sources through 1 kOhm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
ven enable 0 0
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
ren enable en 1k

* comparator clock, 10 MHz with 0.5 ns edges through 50 Ohm
vclock clock 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock clock clk 50

* logic input that reads the decision
ccmp cmp 0 10f

* 50-ohm ports behind the analyser's bias tees. Each 1 uF block sits on the
* source's side, and the port plane p1, p2 is the pin itself, joined by a
* zero-volt probe. With the block between two free nodes (p1 and IN, as
* first drawn), C/dt, 1e9 S at a femtosecond step, lay between them: a
* search transient took about twelve Newton iterations a time point and in
* some runs crawled at femtosecond steps for minutes. From a source's node
* the block adds to one diagonal only, and the same transients take about
* three.
vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
cblock1 s1 bt1 1u
cblock2 s2 bt2 1u
rport1 bt1 p1 50
rport2 bt2 p2 50
vprobe1 p1 in 0
vprobe2 p2 out 0

* The comparator's output latch holds either state at an operating point,
* and a guess saves ngspice a slow gmin stepping search for one.
.nodeset v(xdut.xcmp.q)=0
