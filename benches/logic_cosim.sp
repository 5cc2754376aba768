gigtune_logic through d_cosim: hold-off, code search and final code at tt
.param vdd=2.0 vdig=1.2
.include ../spice/gigtune_logic.spice

.options method=gear reltol=1e-4

* supplies
vdig vdig_pin 0 {vdig}

* CLK32 rising edges at 5.5 ns + k x 31.25 ns
vclk clk_src 0 pulse(0 {vdig} 5n 1n 1n 14.625n 31.25n)
rclk clk_src clk 100

* PD released 3 ns before a rising edge
vpd pd_src 0 pwl(0 {vdig} 127n {vdig} 128n 0)
rpd pd_src pd 1k

* CMP reads "below" for five steps after the hold-off, then "above"
vcmp cmp_src 0 pwl(0 {vdig} 708.1n {vdig} 709.1n 0)
rcmp cmp_src cmp 1k
ccmp cmp 0 10f

xlogic clk pd cmp en0 en1 en2 vdig_pin 0 gigtune_logic

* level-shifter input replicas with wire
xln0 lsb0 en0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlp0 lsb0 en0 vdig_pin vdig_pin sg13_hv_pmos w=2u l=0.4u ng=1
xln1 lsb1 en1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlp1 lsb1 en1 vdig_pin vdig_pin sg13_hv_pmos w=2u l=0.4u ng=1
xln2 lsb2 en2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlp2 lsb2 en2 vdig_pin vdig_pin sg13_hv_pmos w=2u l=0.4u ng=1
* 100 um of route to the level shifters at 0.2 fF/um
xcw0 en0 0 cparasitic c=20f
xcw1 en1 0 cparasitic c=20f
xcw2 en2 0 cparasitic c=20f

.save v(pd) v(en0) v(en1) v(en2)
.tran 50p 850n

* release to first step, hold-off level, final code
.meas tran t_release when v(pd)='vdig/2' fall=1
.meas tran t_step when v(en0)='vdig/2' rise=1
.meas tran t_first_step_ns param='(t_step-t_release)*1e9'
.meas tran holdoff_en_max_v max par('max(max(v(en0),v(en1)),v(en2))') from=130n to=405n
.meas tran holdoff_ok param='holdoff_en_max_v < 0.1*vdig ? 1 : 0'

* the second step comes two ticks after the first, past the blanked tick
.meas tran t_second when v(en1)='vdig/2' rise=1
.meas tran step_gap_ns param='(t_second-t_step)*1e9'
.meas tran en0_end find v(en0) at=845n
.meas tran en1_end find v(en1) at=845n
.meas tran en2_end find v(en2) at=845n
.meas tran final_code param='(en0_end > vdig/2 ? 1 : 0) + (en1_end > vdig/2 ? 2 : 0) + (en2_end > vdig/2 ? 4 : 0)'
.end
