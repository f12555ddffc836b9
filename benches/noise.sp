* noise: input-referred noise of the OTA in the amplify phase, and the stage's sampled kT/C
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp
.include fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.ncs_p xdut.ncs_n xdut.ncg_p xdut.ncg_n xdut.pcs_p xdut.pcs_n
+ xdut.pcg_p xdut.pcg_n xdut.vtg xdut.xcore.tail core_copies

* resistor noise probes
* An ideal resistor and the kit's two poly resistors, each fed by a small current and apart from
* the IP. The ideal resistor's noise gives kT at the run's temperature, and each kit resistor must
* give the thermal noise of its resistance, 4kTR.
Iideal 0 ideal_top dc 10u ac 1
Rideal ideal_top 0 8k
Irppd 0 rppd_top dc 10u ac 1
XRrppd rppd_top 0 0 rppd w=0.5u l=15u
Irhigh 0 rhigh_top dc 1u ac 1
XRrhigh rhigh_top 0 0 rhigh w=0.5u l=25.5u

* KLU breaks .noise in this ngspice, so the sparse solver is named here.
.option sparse

.control
optran 1 1 1 1n 2n 0

* supply ramp
set dut = xdut.
.include fixtures/supply_ramp.sp

* operating point
option reltol=1e-4 vntol=1e-7
op
let closure_error = v(closure)
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = v(gates)
if gates_ok lt 0.5
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
set r_ideal = "$&v(ideal_top)"
set r_rppd = "$&v(rppd_top)"
set r_rhigh = "$&v(rhigh_top)"
let cgg_ff = 1e15*@n.xcopies.xm1.nsg13_lv_nmos[cgg]
echo "m1_cgg_ff = $&cgg_ff"

* feedback factor
* Cs 1 pF and Cf 0.5 pF, with the summing node's wire (20 fF), the input pin's wire (10 fF) and
* the gate of M1 in parallel with Cs.
let beta = 0.5/(0.5 + 1 + 0.03 + cgg_ff/1000)
echo "beta = $&beta"
set beta = "$&beta"

* open loop
ac dec 20 1k 10G
let gain_mag = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac ugf_hz when gain_mag=1 fall=1
let band_hz = pi/2*$beta*ugf_hz
let band_mhz = band_hz/1e6
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "band_mhz = $&band_mhz"
set band_hz = "$&band_hz"

* kT, and the kit resistors' noise
* The probes' resistances are their voltages over their currents. The kit resistors are compared
* at 1 MHz, above their flicker noise.
noise v(ideal_top) iideal lin 1 1meg 1meg
let kt = onoise_spectrum^2/(4*$r_ideal/10u)
let kt_zj = 1e21*kt
echo "kt_zj = $&kt_zj"
set kt = "$&kt"
noise v(rppd_top) irppd lin 1 1meg 1meg
let rppd_ratio = onoise_spectrum^2/(4*$kt*$r_rppd/10u)
echo "rppd_noise_ratio = $&rppd_ratio"
if abs(rppd_ratio - 1) gt 0.1
  echo "error: rppd does not give the thermal noise of its resistance"
  quit 1
end
noise v(rhigh_top) irhigh lin 1 1meg 1meg
let rhigh_ratio = onoise_spectrum^2/(4*$kt*$r_rhigh/1u)
echo "rhigh_noise_ratio = $&rhigh_ratio"
if abs(rhigh_ratio - 1) gt 0.1
  echo "error: rhigh does not give the thermal noise of its resistance"
  quit 1
end

* input-referred density
noise v(outp, outn) vac_p lin 1 10meg 10meg
let input_density_nv = 1e9*inoise_spectrum
echo "input_density_nv = $&input_density_nv"

* integral over the band
* The band's edge is the noise bandwidth of the closed loop, pi/2 beta UGF. A sweep by decades
* stops at its last point under the stop frequency, so the sweep starts seven decades under the
* edge (about 18 Hz at tt) to end on it. The flicker noise below 1 MHz adds little.
let noise_start = 0.999999e-7*$band_hz
set noise_start = "$&noise_start"
noise v(outp, outn) vac_p dec 20 $noise_start $band_hz
let integrated_uv = 1e6*inoise_total
echo "integrated_uv = $&integrated_uv"
set integrated_uv = "$&integrated_uv"
setplot previous
wrdata noise.txt inoise_spectrum

* stage totals, differential, at the stage's output
* The OTA's noise reaches the output with the noise gain 1/beta. Opening the summing switch
* samples kT (Cs + Cf) of charge on each summing node, which Cf turns into kT (Cs + Cf)/Cf^2 at
* each output, so twice that across both.
let ota_output_uv = $integrated_uv/$beta
echo "ota_output_uv = $&ota_output_uv"
let ktc_uv = 1e6*sqrt(2*$kt*(1p + 0.5p)/0.5p^2)
echo "ktc_uv = $&ktc_uv"
let total_uv = sqrt(ota_output_uv^2 + ktc_uv^2)
echo "total_uv = $&total_uv"
let total_input_uv = total_uv/2
echo "total_input_uv = $&total_input_uv"
.endc
.end
