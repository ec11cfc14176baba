* lib/lysq/inductor.tcl holds the same expressions; change both together.
* Instances give f0 and l0 beside the PCell's w, s, d and nr_r. The series
* resistance follows the skin effect about f0 only, and l0 is the spiral's
* low-frequency inductance, Greenhouse's sum that Lysq computes, since no
* closed form holds it.
.subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1 f0=4e9 l0=0

* The deck sets topmetal1_sheet and topmetal2_sheet, as signoff's header
* does from the corner. No default is held here, because ngspice keeps the
* last .param of a name and a default would override the corner's.

* process data
.param sheet2={topmetal2_sheet} thick2=3.0e-6 delta2=-0.14e-6 sheet1={topmetal1_sheet} thick1=2.0e-6 delta1=-0.10e-6
.param rvia=1.1 height2=11.23e-6 top_oxide=2.8e-6 eps_ox=4.1 alpha=3.8e-3
.param rho_sub=0.5 eps_si=11.9
.param mu0=1.25663706212e-6 eps0=8.8541878128e-12 twopi=6.28318530717959
.param octagon=3.31370849898476 disk=1.02702783562964

* drawn spiral, turns stepping out by w + s + 10 nm
.param wu={w*1e6}
.param pitch={w + s + 0.01e-6}
.param inner={d}
.param outer={d + 2*(nr_r - 1)*pitch + 2*w}
.param winding={octagon*(nr_r*(d + w) + pitch*nr_r*(nr_r - 1))}
.param lead_outside=30e-6
.param lead_length={nr_r == 1 ? lead_outside + w : lead_outside + nr_r*w + (nr_r - 1)*s}
.param vias={pow(max(1, nint((wu + 0.06)/1.96 - 0.5)), 2)}
.param crossings={nr_r - 1}
.param overlaps={3*(nr_r - 1)}

* series resistance at a frequency, skin effect after Yue and Wong with the
* current on both faces
.param ratio2(f)={thick2/(2*sqrt(sheet2*thick2/(3.14159265358979*f*mu0)))}
.param ratio1(f)={thick1/(2*sqrt(sheet1*thick1/(3.14159265358979*f*mu0)))}
.param skin2(f)={ratio2(f)/(1 - exp(-ratio2(f)))}
.param skin1(f)={ratio1(f)/(1 - exp(-ratio1(f)))}
.param crossing={sqrt(2)*(w + s) + w}
.param via={rvia/vias}
.param rdc={sheet2/(w + delta2)*winding + crossings*((sheet1/(w + delta1) - sheet2/(w + delta2))*crossing + 2*via)
+ + (nr_r == 1 ? 2*sheet2/(w + delta2)*lead_length : 2*(sheet1/(w + delta1)*lead_length + via))}
.param rac(f)={sheet2*skin2(f)/(w + delta2)*winding
+ + crossings*((sheet1*skin1(f)/(w + delta1) - sheet2*skin2(f)/(w + delta2))*crossing + 2*via)
+ + (nr_r == 1 ? 2*sheet2*skin2(f)/(w + delta2)*lead_length : 2*(sheet1*skin1(f)/(w + delta1)*lead_length + via))}

* one R_x, L_x section fitted at f0/sqrt(2) and f0 sqrt(2)
.param rise_low={rac(f0/sqrt(2)) - rdc}
.param rise_ratio={(rac(f0*sqrt(2)) - rdc)/rise_low}
.param corner={(4 - rise_ratio)/(4*rise_ratio - 4)}
.param rx={rise_low*(1 + corner)/corner}
.param lx={rx*sqrt(corner)/(twopi*f0/sqrt(2))}
* l0 less L_x, so that the branch holds l0 at DC. An instance without l0
* stops here on a division by zero.
.param lmain={l0 > 0 ? l0 - lx : 1/l0}

* capacitances: underpass overlaps, the winding as one plate over the
* substrate with its fringe (Sakurai and Tamaru), and the substrate as a
* half-space under a disk of the outer octagon's area (Holm)
.param band={(outer - inner)/2}
.param perimeter={octagon*(outer + inner)/2}
.param cp={max(1e-18, overlaps*w*w*eps0*eps_ox/top_oxide)}
.param cox={eps0*eps_ox*perimeter*(1.15*band/height2 + 2.80*pow(thick2/height2, 0.222))/2}
.param spread={disk*outer}
.param csi={eps0*eps_si*spread}
.param rsi={rho_sub/spread}

L1 la 1 {lmain}
R1 1 2 {rdc} tc1={alpha}
R2 2 lb {rx} tc1={alpha/2}
L2 2 lb {lx}
C1 la lb {cp}
C2 la 3 {cox}
R3 3 sub {rsi}
C3 3 sub {csi}
C4 lb 4 {cox}
R4 4 sub {rsi}
C5 4 sub {csi}
.ends inductor2
