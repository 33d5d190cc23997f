* ==============================================================================
* sources.inc  bench supply, reference and clock sources
* ==============================================================================

* supply and reference through their source impedance
vsupply vsupply 0 {vdd}
rsupply vsupply vin  0.2
vrefsrc vrefsrc 0 {vref}
rrefsrc vrefsrc vref 100

* 10 MHz clock, 1 ns edges, 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clksrc clk 50
