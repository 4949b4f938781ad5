* well junction models

* p-well to deep n-well junction
* The kit's pw2dn subcircuit puts 900e-12 ohm over its area inside the diode: on a p-well that
* floats, its conductance of near 1e11 S leaves the well a resolution of about 3e-5 S in double
* precision, and the transient stopped with a time step too small. This is the kit's combined
* pw2dn card, corner parameters included, with rs dropped, as the kit's own
* sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor card does. Each use puts the well's own
* spreading resistance in series.
.model pwell_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr=0 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
