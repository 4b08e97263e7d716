haygm counter co-simulation through d_cosim

.option num_threads=1

* drive the bench clock, test mode and a 10 MHz comparator stand-in
Vclk clk 0 pulse(0 1.2 0 50p 50p 4.95n 10n)
Vtm tm 0 pulse(0 1.2 100n 50p 50p 20u 40u)
Vcmp cmp 0 pulse(0 1.2 3.3n 200p 200p 49.8n 100n)

* convert the inputs to logic
Ain [cmp tm clk] [d_cmp d_tm d_clk] to_logic
.model to_logic adc_bridge in_low=0.55 in_high=0.65 rise_delay=10p fall_delay=10p

* run the counter in Icarus, with in = {cmp, tm, clk} and out = {done, count}
* The Icarus shim maps the first node listed to the top bit of each vector. ngspice lowercases
* this model line, so the image is named relative to the folder the deck runs in.
Acounter [d_cmp d_tm d_clk]
+ [d_done d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] counter
.model counter d_cosim simulation="ivlng" delay=100p
+ sim_args=["build/rtl/haygm_counter_cosim.vvp"]

* bring the outputs back as voltages
Aout [d_done d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_volts
.model to_volts dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

.control
* run past the 13 us gate end and read the last point
save done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 1n 13.6u
let last = length(done) - 1
let n = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  let n = n + weight * (v($bit)[last] gt 0.6)
  let weight = weight * 2
end
let d = done[last] gt 0.6
echo "count = $&n"
echo "done = $&d"
.endc

.end
