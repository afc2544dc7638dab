* Noise figure of a resistive termination at 85 C
* A shunt 50 ohm across a noiseless 50 ohm source adds noise at the circuit temperature,
* so its noise figure is 10 log(1 + 358.15/290) = 3.53 dB, not the 3.01 dB of a 290 K part.
.temp 85
vrf source 0 dc 0 ac 1
rsource source pin 50 noisy=0
rshunt pin 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(pin) vrf lin 3 2.40e9 2.48e9
setplot noise1
let input_noise = inoise_spectrum
wrdata noise.dat input_noise
.endc
.end
