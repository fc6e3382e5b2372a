* ------------------------------------------------------------------------------
* logic_sources.sp    Clock and enable for runs with the controller
* ------------------------------------------------------------------------------
* en_tied = 1 ties en to the supply source (supsrc in every deck that holds
* this file), as a power-up with en already high, so en follows every knee of
* the ramp. Otherwise en rises 50 ns after the end of the ramp, or en_delay
* later. clk_delay sets the clock's phase against the supply ramp.

.param tramp = 10u
.param en_tied = 0
.param en_delay = 0
.param clk_delay = 0.5u

* 1 MHz clock, 5 ns edges, 200 Ohm driver, pin load
vclk    clksrc  0  pulse(0 {vdd} {clk_delay} 5n 5n 495n 1u)
rclk    clksrc  clk  200
cclk    clk     0    10f

* enable
een     ensrc   enpwl  supsrc  0  {en_tied}
ven     enpwl   0  pwl(0 0 {tramp + en_delay} 0 {tramp + en_delay + 50n} {vdd * (1 - en_tied)})
ren     ensrc   en   1k
cen     en      0    10f

xlogic  vin 0 clk en bias_ok vin_ok ref_ok cmp in_band cal trim5 trim4 trim3 trim2 trim1 trim0
+       ready  chertrim_logic
