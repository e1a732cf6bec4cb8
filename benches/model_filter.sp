model filter: integrator transfers and input-referred noise of the trimmed replica
.include trim_replica.inc

* SUMMER INPUTS
* The trim code is chosen with the summer on the input pins, as dc_code chooses it. The transfers are
* then taken with the summer on the source through its own 25 ohm, because through a shared pin the
* open-loop replica's x2, with the whole DC gain of opamp2, leaks back to integrator1's input below
* 100 kHz.
rsum_inp inp_source sum_inp 1g
rsum_inn inn_source sum_inn 1g
rpin_inp inp sum_inp 1m
rpin_inn inn sum_inn 1m

* DC PATHS
* An inductor across each integrator holds its op-amp at the operating point against the op-amp's own
* offset and leaves the transfers alone above a few kHz (resonance near 1.3 kHz with C1, 1.8 kHz with
* C2). The replica's 10 Mohm resistors are lifted once the trim code is chosen.
lfb1p x1n vgp 10k
lfb1n x1p vgn 10k
lfb2p x2n vg2p 10k
lfb2n x2p vg2n 10k
.nodeset v(x1p)=0.55 v(x1n)=0.55 v(vgp)=0.55 v(vgn)=0.55 v(x2p)=0.55 v(x2n)=0.55 v(vg2p)=0.55 v(vg2n)=0.55

* MAIN DAC CURRENT INJECTION
* A differential AC current into the virtual grounds stands for the main DAC; it is off in the input run.
idacp vgp 0 dc 0 ac 0
idacn vgn 0 dc 0 ac 0

.control
set num_threads=1
.include trim_search.inc
print trim_code ugf_error_pct
alter rsum_inp = 25
alter rsum_inn = 25
alter rpin_inp = 1g
alter rpin_inn = 1g
alter rfbp = 1g
alter rfbn = 1g
set wr_singlescale
set wr_vecnames
option numdgt=9

* INPUT PATH
ac dec 10 10k 300meg
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let u = v(inp_source) - v(inn_source)
wrdata model_input.dat real(x1) imag(x1) real(x2) imag(x2) real(u) imag(u)

* MAIN DAC PATH
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @idacp[acmag] = 0.5
alter @idacn[acmag] = 0.5
alter @idacn[acphase] = 180
ac dec 10 10k 300meg
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata model_dac.dat real(x1) imag(x1) real(x2) imag(x2)

* NOISE AT THE INTEGRATOR OUTPUT
alter @idacp[acmag] = 0
alter @idacn[acmag] = 0
alter @vinp[acmag] = 0.5
noise v(x1p, x1n) vinp dec 5 10k 1meg
setplot previous
wrdata model_noise.dat onoise_spectrum
.endc
.end
