* Board network and bench sources around tvfc_top
* The thermistor's temperature tth is a bench parameter apart from the die's.

* thermistor, Vishay NTCLE100E3103 in Steinhart-Hart form
.param tth=25
.param rth={1e4*exp(-14.6337+4791.842/(tth+273.15)-115334/(tth+273.15)**2-3.730535e6/(tth+273.15)**3)}

* Vin through its source impedance, with the board's decoupling at the pin
vvin vin_src 0 0.65
rvin vin_src vin 100
cvin vin 0 1n

* board resistors, 0.1 %
rf amp_out amp_fb 43.2k
rcal amp_fb x 10.78k
rth x th_sw {rth}
rref x ref_sw 10k

* board and pin capacitance
camp_out amp_out 0 10p
camp_fb amp_fb 0 5p
cx x 0 5p
cth th_sw 0 5p
cref ref_sw 0 5p
