* ideal chain in place of cf_harness.inc and cf_logic.inc: OUT - VOREF =
* g*vin + c2*vin^2 through a unity-gain Sallen-Key Butterworth whose
* poles decay with time constant tau (group delay tau at DC)
.param vdd=1.2
RVC vcmi 0 1
VR voref 0 0.55
BO o1 voref V = {g}*v(tcp,vcmi) + {c2}*v(tcp,vcmi)^2
RF1 o1 m 1k
RF2 m p 1k
CF1 m out {tau/1k}
CF2 p voref {tau/2k}
EF out voref p voref 1
