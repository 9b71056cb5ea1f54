* Made-up mismatch section of the switched form whose case_pfet card also draws deltox.
.param mismatch_factor=1
.param MC_MM_SWITCH=1
.param sw_mm_vth0_case_pfet = 5.0e-03 ; case coefficient
+ sw_mm_vth0_case_nfet = 4.0e-03

.subckt case_pfet d g s b mult=1
.param l = 1 w = 1
Mcase_pfet d g s b pcase l = {l} w = {w}
+ deltox = {sw_mm_tox*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {sw_vth0*(0.02*8/l+0.98)+sw_mm_vth0_case_pfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pcase pmos level=54
.ends case_pfet

.subckt case_nfet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm_vth0_case_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mcase_nfet d g s b ncase l = {l} w = {w}
+ delvto = {swx_vth*(0.01*8/l+0.99)*(0.02*7/w+0.98)*(0.001*56/(w*l)+0.999)}
.model ncase nmos level=54
.ends case_nfet
