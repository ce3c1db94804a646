flop_delay: clock-to-output of the kit flip-flop with 23 fF, for the corner's tlogic

* supplies
Vdd vdd 0 {vdd}

* clock through 50 ohm and a kit buffer, as at the macro's CLK pin
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 3.075n 6.25n)
Rclk clk_src clk 50
Xclkbuf clki clk vdd 0 sg13g2_buf_4

* toggle flop, so Q rises and falls on alternate edges
Vrst rst_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
Rrst rst_src rst_n 50
Xflop q q_n clki q_n rst_n vdd 0 sg13g2_dfrbp_1
Cload q 0 23f

.control
tran 10p 20n
let half = v(vdd)[0]/2
meas tran fall_delay trig v(clki) val=$&half rise=2 targ v(q) val=$&half fall=1 td=6n
meas tran rise_delay trig v(clki) val=$&half rise=3 targ v(q) val=$&half rise=1 td=12n
let clk_to_q_ns = rise_delay*1e9
if fall_delay > rise_delay
  let clk_to_q_ns = fall_delay*1e9
end
print clk_to_q_ns
.endc
.end
