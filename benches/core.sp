* core: capacitance and pole of the cascode source nodes, gs_core alone
.include ../ip/gs_core.sp

* supply and inputs at the input common mode
* The input common mode follows V_GS of M1 over the corners, as vcmi does, by a bench loop that
* keeps 36 mV across the tail.
Vdda vdda 0 {vdd}
Bcmi cmi_drive 0 v = 0.425 + 0.2*tanh(100*(0.036 - v(xdut.tail))/0.2)
Lcmi cmi_drive cmi 1G
Ccmi cmi 0 1u
Rinp cmi inp 1k
Rinn cmi inn 1k

* outputs held at the output common mode, so that they are AC grounds
Voutp outp_source 0 0.6
Voutn outn_source 0 0.6
Routp outp_source outp 10
Routn outn_source outn 10

* bench loops in place of the IP's
* Each holds a node at its operating level at DC and is cut at AC by 1 GH, with 1 uF holding the
* driven gate at AC ground: the replica loop through vtg, the boost amplifiers through ncg and pcg,
* and the common-mode loop through vlg, which balances the load current against the tail. Each
* drive is bounded by a tanh to a few hundred millivolts around its typical level, because an
* unbounded one lets the operating point run away to gates of hundreds of volts.
Vpc vpc 0 0.225
Vpl vpl vdda -0.083
Irep vdda rep 150u
Bvtg vtg_drive 0 v = 0.585 + 0.4*tanh(100*(v(rep) - v(vpc))/0.4)
Lvtg vtg_drive vtg 1G
Cvtg vtg 0 1u
Bncg_p ncg_p_drive 0 v = 0.76 + 0.3*tanh(100*(v(vpc) - v(ncs_p))/0.3)
Lncg_p ncg_p_drive ncg_p 1G
Cncg_p ncg_p 0 1u
Bncg_n ncg_n_drive 0 v = 0.76 + 0.3*tanh(100*(v(vpc) - v(ncs_n))/0.3)
Lncg_n ncg_n_drive ncg_n 1G
Cncg_n ncg_n 0 1u
Bpcg_p pcg_p_drive 0 v = v(vdda) - 0.6 + 0.3*tanh(100*(v(vpl) - v(pcs_p))/0.3)
Lpcg_p pcg_p_drive pcg_p 1G
Cpcg_p pcg_p 0 1u
Bpcg_n pcg_n_drive 0 v = v(vdda) - 0.6 + 0.3*tanh(100*(v(vpl) - v(pcs_n))/0.3)
Lpcg_n pcg_n_drive pcg_n 1G
Cpcg_n pcg_n 0 1u
Bvlg vlg_drive 0 v = 0.477 + 0.3*tanh(1e4*(i(Voutp) + i(Voutn))/0.3)
Lvlg vlg_drive vlg 1G
Cvlg vlg 0 1u

* test currents into the four nodes, one at a time
Incs_p 0 ncs_p dc 0 ac 0
Incs_n 0 ncs_n dc 0 ac 0
Ipcs_p 0 pcs_p dc 0 ac 0
Ipcs_n 0 pcs_n dc 0 ac 0

* start near the operating point
.nodeset v(vtg)=0.585 v(ncg_p)=0.76 v(ncg_n)=0.76 v(pcg_p)={vdd - 0.6} v(pcg_n)={vdd - 0.6} v(vlg)=0.48
.nodeset v(ncs_p)=0.225 v(ncs_n)=0.225 v(pcs_p)={vdd - 0.083} v(pcs_n)={vdd - 0.083} v(rep)=0.225

xdut vdda 0 inp inn outp outn ncs_p ncs_n ncg_p ncg_n pcs_p pcs_n pcg_p pcg_n vlg vtg rep gs_core

.control
op
* Every loop must hold its node, or the capacitances are read at a wrong bias.
let held = abs(v(xdut.tail) - 0.036) + abs(v(ncs_p) - v(vpc)) + abs(v(ncs_n) - v(vpc)) + abs(v(pcs_p) - v(vpl)) + abs(v(pcs_n) - v(vpl)) + abs(v(rep) - v(vpc))
let balance = abs(i(Voutp) + i(Voutn))
if (held gt 0.01) or (balance gt 30e-6)
  echo "error: the bench loops do not hold the core's bias (node error $&held V, output current $&balance A)"
  quit 1
end
let tail_ua = 1e6*abs(i(Vdda))
echo "supply_ua = $&tail_ua"

* each node's admittance at 100 MHz: C from its imaginary part, the pole from G/C
set frequency = 100e6
foreach node ncs_p ncs_n pcs_p pcs_n
  alter @i{$node}[acmag] = 1
  ac lin 1 $frequency $frequency
  let admittance = 1/v({$node})
  let c = 1e15*imag(admittance)/(2*pi*$frequency)
  let pole = 1e-9*real(admittance)/(2*pi*imag(admittance)/(2*pi*$frequency))
  if (c le 0) or (pole le 0)
    echo "error: the admittance at {$node} is not a conductance with a capacitance"
    quit 1
  end
  echo "c_{$node}_ff = $&c"
  echo "pole_{$node}_ghz = $&pole"
  set c_{$node} = "$&c"
  set pole_{$node} = "$&pole"
  alter @i{$node}[acmag] = 0
end

* worst half of each pair
let c_ncs = $c_ncs_p
let pole_ncs = $pole_ncs_p
if $c_ncs_n gt $c_ncs_p
  let c_ncs = $c_ncs_n
  let pole_ncs = $pole_ncs_n
end
let c_pcs = $c_pcs_p
let pole_pcs = $pole_pcs_p
if $c_pcs_n gt $c_pcs_p
  let c_pcs = $c_pcs_n
  let pole_pcs = $pole_pcs_n
end
echo "c_ncs_ff = $&c_ncs"
echo "pole_ncs_ghz = $&pole_ncs"
echo "c_pcs_ff = $&c_pcs"
echo "pole_pcs_ghz = $&pole_pcs"
.endc
.end
