* Phase generator testbench

.param trim_code = 3
.param bit0 = {trim_code - 2*floor(trim_code/2)}
.param bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param half = {vdd/2}

* Power and bias the generator
vsupply vdd 0 {vdd}
ibias ibias 0 10u

* Clock through 50 ohm, high from 5 ns in each 100 ns period
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 49.9n 100n)
rclock clock_source clk 50

* Drive the trim pins through 1 kohm
* Periods 0 and 1 run at trim_code, then periods 2 to 9 step through codes 0 to 7.
* Each change lands in p1, while the ramp is held in reset.
vtrim0 trim0_source 0 pwl(0 {bit0*vdd} 220n {bit0*vdd} 220.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0
+ 520n 0 520.1n {vdd} 620n {vdd} 620.1n 0 720n 0 720.1n {vdd} 820n {vdd} 820.1n 0 920n 0 920.1n {vdd})
vtrim1 trim1_source 0 pwl(0 {bit1*vdd} 220n {bit1*vdd} 220.1n 0 420n 0 420.1n {vdd} 620n {vdd} 620.1n 0
+ 820n 0 820.1n {vdd})
vtrim2 trim2_source 0 pwl(0 {bit2*vdd} 220n {bit2*vdd} 220.1n 0 620n 0 620.1n {vdd})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

xdut clk trim0 trim1 trim2 ibias p1 p1b p1e p1eb p2 p2b p2e p2eb hold holdb strobe strobeb
+ dac dacb p1_out p2_out p2e_out vdd 0 phase_gen

* Load the outputs
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp1e p1e 0 0.1p
cp1eb p1eb 0 0.1p
cp2 p2 0 0.1p
cp2b p2b 0 0.1p
cp2e p2e 0 0.1p
cp2eb p2eb 0 0.1p
chold hold 0 0.1p
choldb holdb 0 0.1p
cstrobe strobe 0 0.1p
cstrobeb strobeb 0 0.1p
cdac dac 0 0.1p
cdacb dacb 0 0.1p
cp1_out p1_out 0 0.2p
cp2_out p2_out 0 0.2p
cp2e_out p2e_out 0 0.2p

.save v(p1) v(p1e) v(p2) v(p2e) v(hold) v(strobe) v(dac) i(vsupply)
+ v(xdut.reference) v(xdut.reference_clear) v(xdut.reference_charge_n)
.tran 50p 1010n

* Time the edges of period 1
.meas tran p2_fall when v(p2)={half} fall=1 td=100n
.meas tran p2e_fall when v(p2e)={half} fall=1 td=100n
.meas tran p1_rise when v(p1)={half} rise=1 td=100n
.meas tran p1_fall when v(p1)={half} fall=1 td=100n
.meas tran p1e_fall when v(p1e)={half} fall=1 td=100n
.meas tran p2_rise when v(p2)={half} rise=1 td=150n
.meas tran hold_fall when v(hold)={half} fall=1 td=150n
.meas tran strobe_rise when v(strobe)={half} rise=1 td=150n
.meas tran dac_rise when v(dac)={half} rise=1 td=150n
.meas tran p1_edge trig v(p1) val={0.1*vdd} rise=1 td=100n targ v(p1) val={0.9*vdd} rise=1 td=100n
.meas tran hold_edge trig v(hold) val={0.1*vdd} rise=1 td=150n targ v(hold) val={0.9*vdd} rise=1 td=150n

* Derive the phase figures
.meas tran nonoverlap_ns param='min(p2_rise - p1_fall, p1_rise - p2_fall)*1e9'
.meas tran p1e_lead_ns param='(p1_fall - p1e_fall)*1e9'
.meas tran p2e_lead_ns param='(p2_fall - p2e_fall)*1e9'
.meas tran dt_ns param='(strobe_rise - p2_rise)*1e9'
.meas tran t_dec_ns param='(dac_rise - strobe_rise)*1e9'
.meas tran hold_dac_gap_ns param='(dac_rise - hold_fall)*1e9'
.meas tran p1_edge_ps param='p1_edge*1e12'
.meas tran hold_edge_ps param='hold_edge*1e12'

* Check the reference clear in period 1
.meas tran clear_rise when v(xdut.reference_clear)={half} rise=1 td=100n
.meas tran clear_fall when v(xdut.reference_clear)={half} fall=1 td=100n
.meas tran clear_ns param='(clear_fall - clear_rise)*1e9'
.meas tran reference_left find v(xdut.reference) when v(xdut.reference_charge_n)={half} fall=1 td=100n
.meas tran reference_left_mv param='reference_left*1e3'
.meas tran reference_v find v(xdut.reference) when v(xdut.reference_charge_n)={half} rise=1 td=100n

* Time the first hold after power-up, period 0
.meas tran p2_rise_first when v(p2)={half} rise=1 td=50n
.meas tran strobe_rise_first when v(strobe)={half} rise=1 td=50n
.meas tran delay_first_ns param='(strobe_rise_first - p2_rise_first)*1e9'

* Time each trim code, periods 2 to 9
.meas tran p2_rise0 when v(p2)={half} rise=1 td=250n
.meas tran p2_rise1 when v(p2)={half} rise=1 td=350n
.meas tran p2_rise2 when v(p2)={half} rise=1 td=450n
.meas tran p2_rise3 when v(p2)={half} rise=1 td=550n
.meas tran p2_rise4 when v(p2)={half} rise=1 td=650n
.meas tran p2_rise5 when v(p2)={half} rise=1 td=750n
.meas tran p2_rise6 when v(p2)={half} rise=1 td=850n
.meas tran p2_rise7 when v(p2)={half} rise=1 td=950n
.meas tran strobe_rise0 when v(strobe)={half} rise=1 td=250n
.meas tran strobe_rise1 when v(strobe)={half} rise=1 td=350n
.meas tran strobe_rise2 when v(strobe)={half} rise=1 td=450n
.meas tran strobe_rise3 when v(strobe)={half} rise=1 td=550n
.meas tran strobe_rise4 when v(strobe)={half} rise=1 td=650n
.meas tran strobe_rise5 when v(strobe)={half} rise=1 td=750n
.meas tran strobe_rise6 when v(strobe)={half} rise=1 td=850n
.meas tran strobe_rise7 when v(strobe)={half} rise=1 td=950n
.meas tran delay_code0_ns param='(strobe_rise0 - p2_rise0)*1e9'
.meas tran delay_code1_ns param='(strobe_rise1 - p2_rise1)*1e9'
.meas tran delay_code2_ns param='(strobe_rise2 - p2_rise2)*1e9'
.meas tran delay_code3_ns param='(strobe_rise3 - p2_rise3)*1e9'
.meas tran delay_code4_ns param='(strobe_rise4 - p2_rise4)*1e9'
.meas tran delay_code5_ns param='(strobe_rise5 - p2_rise5)*1e9'
.meas tran delay_code6_ns param='(strobe_rise6 - p2_rise6)*1e9'
.meas tran delay_code7_ns param='(strobe_rise7 - p2_rise7)*1e9'
.meas tran delay_step_min_ns param='min(min(min(delay_code1_ns - delay_code0_ns, delay_code2_ns - delay_code1_ns),
+ min(delay_code3_ns - delay_code2_ns, delay_code4_ns - delay_code3_ns)), min(min(delay_code5_ns - delay_code4_ns,
+ delay_code6_ns - delay_code5_ns), delay_code7_ns - delay_code6_ns))'

* Average the supply power over period 1, bias current included
.meas tran supply_current avg i(vsupply) from=100n to=200n
.meas tran power_mw param='-supply_current*vdd*1e3'

.end
