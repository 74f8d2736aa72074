.include cuatick_bias.spice
.include cuatick_sources.spice
.include cuatick_switches.spice
.include cuatick_resistor.spice
.include cuatick_caps.spice
.include cuatick_comparator.spice
.include cuatick_phase.spice

.subckt cuatick_core VDD VSS EN TEST PHT CLK TRIP

xbias VDD VSS EN PBIAS PCAS cuatick_bias
xsources VDD PBIAS PCAS V1 V2 cuatick_sources
xswitches V1 V2 C1 C2 RT S1 S2 S3 S4 S5 S6 VSS cuatick_switches
xresistor RT VSS cuatick_resistor
xcaps C1 C2 VSS cuatick_caps
xcomparator VDD VSS EN PBIAS V1 V2 COMP cuatick_comparator
xphase VDD VSS EN TEST COMP PHT S1 S2 S3 S4 S5 S6 TRIP CLK cuatick_phase

* estimated wire loads, 0.15 fF/um of metal 2
cw_v1 V1 VSS 20f
cw_v2 V2 VSS 20f
cw_c1 C1 VSS 15f
cw_c2 C2 VSS 15f
* the resistor sits outside the drawn core
cw_rt RT VSS 40f
cw_comp COMP VSS 5f
cw_pbias PBIAS VSS 30f

.ends cuatick_core
