.subckt cuatick_resistor RT VSS

* rppd, tc1 +170 ppm/K, 20 segments of 349 um (about 14,000 squares)
* 0.5 um keeps the area near 3,600 um2; matching is set by rhigh and the caps
xp1 RT p1 VSS rppd w=0.5u l=349u
xp2 p1 p2 VSS rppd w=0.5u l=349u
xp3 p2 p3 VSS rppd w=0.5u l=349u
xp4 p3 p4 VSS rppd w=0.5u l=349u
xp5 p4 p5 VSS rppd w=0.5u l=349u
xp6 p5 p6 VSS rppd w=0.5u l=349u
xp7 p6 p7 VSS rppd w=0.5u l=349u
xp8 p7 p8 VSS rppd w=0.5u l=349u
xp9 p8 p9 VSS rppd w=0.5u l=349u
xp10 p9 p10 VSS rppd w=0.5u l=349u
xp11 p10 p11 VSS rppd w=0.5u l=349u
xp12 p11 p12 VSS rppd w=0.5u l=349u
xp13 p12 p13 VSS rppd w=0.5u l=349u
xp14 p13 p14 VSS rppd w=0.5u l=349u
xp15 p14 p15 VSS rppd w=0.5u l=349u
xp16 p15 p16 VSS rppd w=0.5u l=349u
xp17 p16 p17 VSS rppd w=0.5u l=349u
xp18 p17 p18 VSS rppd w=0.5u l=349u
xp19 p18 p19 VSS rppd w=0.5u l=349u
xp20 p19 p20 VSS rppd w=0.5u l=349u

* rhigh, tc1 -2300 ppm/K, about 7.6% of R cancels the rppd slope
* 2 um wide for matching
xh1 p20 h1 VSS rhigh w=2u l=103u
xh2 h1 h2 VSS rhigh w=2u l=103u
xh3 h2 h3 VSS rhigh w=2u l=103u
xh4 h3 VSS VSS rhigh w=2u l=103u

.ends cuatick_resistor
