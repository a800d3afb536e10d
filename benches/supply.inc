* Steady supply and clock, 100 ps edges
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 49.9n 100n)
