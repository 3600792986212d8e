* one integrator stage: switch array, capacitor array and OTA
* sump carries CI+ to outp, so it is the OTA's inverting input

.subckt integrator1 ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi ibias ph_cm ph_cmb outp outn vdd vss
xswitches ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi botsp botsn botdp botdn topsp topsn topdp topdn sump sumn vdd vss switches
xcaps topsp botsp topsn botsn topdp botdp topdn botdn sump outp sumn outn vss caps1
xota sumn sump outp outn vcm ibias ph_cm ph_cmb vdd vss ota
.ends

* integrator 1 as drawn in Magic, with the wiring between its cells
.subckt integrator1_core ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi ibias ph_cm ph_cmb outp outn vdd vss
xintegrator ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi ibias ph_cm ph_cmb outp outn vdd vss integrator1
.ends

* second stage: same circuit, smaller capacitors
.subckt integrator2 ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi ibias ph_cm ph_cmb outp outn vdd vss
xswitches ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi botsp botsn botdp botdn topsp topsn topdp topdn sump sumn vdd vss switches
xcaps topsp botsp topsn botsn topdp botdp topdn botdn sump outp sumn outn caps2
xota sumn sump outp outn vcm ibias ph_cm ph_cmb vdd vss ota
.ends
