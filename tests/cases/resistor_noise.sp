* resistor_noise.sp    noise of 1 kOhm at 27 C through a 1 ohm transresistance
.temp 27

* the input source only names the noise run; nothing of it reaches n
vin   in   0   dc 0 ac 1
rin   in   0   1k

* the resistor's noise current runs through the 0 V short
r1    a    0   1k
vs    a    0   0
h1    n    0   vs  1

.control
set wr_singlescale
set wr_vecnames
noise v(n) vin dec 5 1 1e9
setplot previous
wrdata noise.txt onoise_spectrum
echo ranfet: resistor done
.endc
.end
