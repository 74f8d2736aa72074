.include cuatick_sources.spice
.include cuatick_switches.spice
.include cuatick_caps.spice
.include cuatick_comparator.spice

.subckt cuatick_timing VDD VSS EN PBIAS PCAS PBIASC RT S1 S2 S3 S4 S5 S6 COMP V1 V2

xsources VDD PBIAS PCAS V1 V2 cuatick_sources
xswitches V1 V2 C1 C2 RT S1 S2 S3 S4 S5 S6 VSS cuatick_switches
xcaps C1 C2 VSS cuatick_caps
xcomparator VDD VSS EN PBIASC V1 V2 COMP cuatick_comparator

.ends cuatick_timing
