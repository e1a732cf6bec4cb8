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

* DC PATH OF INTEGRATOR2
* As the replica's 10 Mohm on integrator1, 100 Mohm gives integrator2 a DC point. Their leak poles, near
* 10 kHz and 2 kHz, sit far below the band and below the fit's lowest frequency.
rfb2p x2n vg2p 100meg
rfb2n x2p vg2n 100meg
* A DC offset across x1 times the 100 Mohm's gain of about 2,500 rails opamp2 when the summer loads
* x1 unevenly. An inductor path of R12's size holds integrator2's DC gain near 1 and resonates with C2
* near 190 Hz, far below the fit band.
rdc2p x2n dc2p 40k
ldc2p dc2p vg2p 1e6
rdc2n x2p dc2n 40k
ldc2n dc2n vg2n 1e6

* MAIN DAC CURRENT INJECTION
* A differential AC current into the virtual grounds stands for the main DAC; it is off in the input run.
idacp vgp 0 dc 0 ac 0
idacn vgn 0 dc 0 ac 0

* SOLVER
* KLU is set here rather than in the control block because the trim search resets the circuit.
.option klu

.control
set num_threads=1
.include trim_search.inc
print trim_code ugf_error_pct
alter rsum_inp = 25
alter rsum_inn = 25
alter rpin_inp = 1g
alter rpin_inn = 1g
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
* ngspice has no noise analysis with KLU, so this run goes back to Sparse.
option sparse
alter @idacp[acmag] = 0
alter @idacn[acmag] = 0
alter @vinp[acmag] = 0.5
noise v(x1p, x1n) vinp dec 5 10k 1meg
setplot previous
wrdata model_noise.dat onoise_spectrum

* NOISE OF EACH DEVICE IN THE BAND
* input-referred, integrated from 10 kHz to the band edge, for opamp1's own share
noise v(x1p, x1n) vinp dec 5 10k 250k 1
print all > model_noise_parts.txt
.endc
.end
