* technology ${node_nm} nm, equal line and space, equation (10) read as ${equation_10}
.param wnom=${width} tnom=${thickness} hnom=${height} s=${spacing}

* relative changes of W, T and H from nominal; S stays nominal
.param dwidth=${dwidth} dthick=${dthick} dheight=${dheight}
.param w={wnom*(1+dwidth)} t={tnom*(1+dthick)} h={hnom*(1+dheight)}
.param rho=${resistivity} epsr=${permittivity} hexp=${height_exponent}
.param eps0=8.854187817e-12 mu0_2pi=2e-7
.param epsox={epsr*eps0}

* neighbours counted in equation (13), 2 for the full model
.param ncoupled=${coupled} nmutual=${mutual}

* resistance, ground and coupling capacitance, self and mutual inductance per metre
.func rpm(wd) {rho/(wd*t)}
.func cgpm(wd) {epsox*(2*wd/h + 4.08*pwr(t/(t+4.53411*h),0.071)*pwr(s/(s+0.5355*h),1.773))}
.func ccpm(wd) {epsox*(1.4116*t/s*exp(-4*s/(s+8.014*h)) + 2.3704*pwr(wd/(wd+0.3078*s),0.25724)*pwr(h/(h+8.961*s),hexp)*exp(-2*s/(s+6*h)))}
.func lselfpm(wd,len) {mu0_2pi*(ln(2*len/(wd+t)) + 0.5 + 0.2235*(wd+t)/len)}
.func lmutpm(len) {mu0_2pi*(ln(2*len/s) - 1 + s/len)}
.func cpm(wd) {cgpm(wd) + ncoupled*ccpm(wd)}
.func lpm(wd,len) {lselfpm(wd,len) + nmutual*lmutpm(len)}
