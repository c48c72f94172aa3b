clockgen_phases: phase widths, non-overlap, early and latch delays at 45 and 55 % duty
* ==============================================================================
* clockgen_phases.sp    Clock generator timing at 45 and 55 % duty
* ==============================================================================
* Two clock generators, one per duty, each fed from a 50 ohm source with
* 100 ps edges and loaded with cparasitic stand-ins for the gates and wiring
* they drive. Figures are taken in the second clock period.

.param vsup   = {vdd}
.param half   = {vdd/2}
.param period = 100n
.param edge   = 100p

* supply ramps up from zero, because the operating point of the two
* cross-coupled generators does not converge at ss_cold
vdd     vdd  0  pwl(0 0 2n {vsup})

* ------------------------------------------------------------------------------
* Clock sources
* ------------------------------------------------------------------------------
vclk45  clks45 0 pulse(0 {vsup} 10n {edge} {edge} {0.45*period-edge} {period})
vclk55  clks55 0 pulse(0 {vsup} 10n {edge} {edge} {0.55*period-edge} {period})
rclk45  clks45 clk45 50
rclk55  clks55 clk55 50

* ------------------------------------------------------------------------------
* Generators and loads
* ------------------------------------------------------------------------------
* 1.5 pF main phases (stage-1 bootstraps and switches, five stages),
* 0.6 pF early phases, 0.3 pF latch clocks
.subckt clockload p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2
xc1  p1   0 cparasitic c=1.5p
xc2  p1b  0 cparasitic c=1.5p
xc3  p2   0 cparasitic c=1.5p
xc4  p2b  0 cparasitic c=1.5p
xc5  p1e  0 cparasitic c=0.6p
xc6  p1eb 0 cparasitic c=0.6p
xc7  p2e  0 cparasitic c=0.6p
xc8  p2eb 0 cparasitic c=0.6p
xc9  l1   0 cparasitic c=0.3p
xc10 l2   0 cparasitic c=0.3p
.ends clockload

xgen45  vdd 0 clk45 p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba l1a l2a clockgen
xload45 p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba l1a l2a clockload
xgen55  vdd 0 clk55 p1c p1bc p1ec p1ebc p2c p2bc p2ec p2ebc l1c l2c clockgen
xload55 p1c p1bc p1ec p1ebc p2c p2bc p2ec p2ebc l1c l2c clockload

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The 10 ps print step would also cap the time step. A 50 ps cap gives the
* same intervals within 2 ps at ss_cold and runs five times faster.
.tran 10p 230n 0 50p uic

* 45 % duty, second period from 110 ns
.meas tran p1rise45  when v(p1a)=half  rise=1 td=105n
.meas tran p1fall45  when v(p1a)=half  fall=1 td=105n
.meas tran p1efall45 when v(p1ea)=half fall=1 td=105n
.meas tran l1rise45  when v(l1a)=half  rise=1 td=105n
.meas tran p2rise45  when v(p2a)=half  rise=1 td=105n
.meas tran p2fall45  when v(p2a)=half  fall=1 td=150n
.meas tran p2efall45 when v(p2ea)=half fall=1 td=150n
.meas tran l2rise45  when v(l2a)=half  rise=1 td=150n
.meas tran p1next45  when v(p1a)=half  rise=1 td=205n
.meas tran p1_ns_d45           param='1e9*(p1fall45-p1rise45)'
.meas tran p2_ns_d45           param='1e9*(p2fall45-p2rise45)'
.meas tran nonoverlap12_ns_d45 param='1e9*(p2rise45-p1fall45)'
.meas tran nonoverlap21_ns_d45 param='1e9*(p1next45-p2fall45)'
.meas tran early1_ns_d45       param='1e9*(p1fall45-p1efall45)'
.meas tran early2_ns_d45       param='1e9*(p2fall45-p2efall45)'
.meas tran latch1_ns_d45       param='1e9*(l1rise45-p1efall45)'
.meas tran latch2_ns_d45       param='1e9*(l2rise45-p2efall45)'

* 55 % duty
.meas tran p1rise55  when v(p1c)=half  rise=1 td=105n
.meas tran p1fall55  when v(p1c)=half  fall=1 td=105n
.meas tran p1efall55 when v(p1ec)=half fall=1 td=105n
.meas tran l1rise55  when v(l1c)=half  rise=1 td=105n
.meas tran p2rise55  when v(p2c)=half  rise=1 td=105n
.meas tran p2fall55  when v(p2c)=half  fall=1 td=150n
.meas tran p2efall55 when v(p2ec)=half fall=1 td=150n
.meas tran l2rise55  when v(l2c)=half  rise=1 td=150n
.meas tran p1next55  when v(p1c)=half  rise=1 td=205n
.meas tran p1_ns_d55           param='1e9*(p1fall55-p1rise55)'
.meas tran p2_ns_d55           param='1e9*(p2fall55-p2rise55)'
.meas tran nonoverlap12_ns_d55 param='1e9*(p2rise55-p1fall55)'
.meas tran nonoverlap21_ns_d55 param='1e9*(p1next55-p2fall55)'
.meas tran early1_ns_d55       param='1e9*(p1fall55-p1efall55)'
.meas tran early2_ns_d55       param='1e9*(p2fall55-p2efall55)'
.meas tran latch1_ns_d55       param='1e9*(l1rise55-p1efall55)'
.meas tran latch2_ns_d55       param='1e9*(l2rise55-p2efall55)'

* slowest 10-90 % edge of p1, p2, p1e and l1, 45 % duty
.meas tran p1tr45 trig v(p1a) val={0.1*vdd} rise=1 td=105n targ v(p1a) val={0.9*vdd} rise=1 td=105n
.meas tran p1tf45 trig v(p1a) val={0.9*vdd} fall=1 td=105n targ v(p1a) val={0.1*vdd} fall=1 td=105n
.meas tran p2tr45 trig v(p2a) val={0.1*vdd} rise=1 td=105n targ v(p2a) val={0.9*vdd} rise=1 td=105n
.meas tran p2tf45 trig v(p2a) val={0.9*vdd} fall=1 td=150n targ v(p2a) val={0.1*vdd} fall=1 td=150n
.meas tran p1etr45 trig v(p1ea) val={0.1*vdd} rise=1 td=105n targ v(p1ea) val={0.9*vdd} rise=1 td=105n
.meas tran p1etf45 trig v(p1ea) val={0.9*vdd} fall=1 td=105n targ v(p1ea) val={0.1*vdd} fall=1 td=105n
.meas tran l1tr45  trig v(l1a)  val={0.1*vdd} rise=1 td=105n targ v(l1a)  val={0.9*vdd} rise=1 td=105n
.meas tran l1tf45  trig v(l1a)  val={0.9*vdd} fall=1 td=150n targ v(l1a)  val={0.1*vdd} fall=1 td=150n
.meas tran edge_ps_d45 param='1e12*max(max(max(p1tr45, p1tf45), max(p2tr45, p2tf45)), max(max(p1etr45, p1etf45), max(l1tr45, l1tf45)))'

.end
