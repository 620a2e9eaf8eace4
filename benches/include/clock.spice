* Kahlift tester clock on CLK

* Clock with 1 ns edges from t_clock, through 50 Ohm into the 2 pF pin
* Each rising edge carries extra points from 40 to 80 % of its swing, and one
* more 2 ns before it. A long time step into the edge, or a single step across
* its middle, lets the solver carry the sampling flip-flop's sample through at
* the rising edge (note flop_race_in_transient); these points keep the step into
* the edge under 2 ns and every step across its middle near 20 ps.
vclk clk_source 0 pwl(0 0 0.4n {0.4*vlogic} 0.45n {0.45*vlogic} 0.5n {0.5*vlogic} 0.55n {0.55*vlogic}
+ 0.6n {0.6*vlogic} 0.65n {0.65*vlogic} 0.7n {0.7*vlogic} 0.8n {0.8*vlogic} 1n {vlogic} 50n {vlogic} 51n 0
+ 98n 0 100n 0) r=0 td={t_clock}
rclk clk_source clk 50
cclk clk 0 2p
