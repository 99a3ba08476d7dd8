* bias: wake-up of every bias line from PD, with the gate loads of the six stages
Vdd vdda 0 {vdd}
Ibias 0 ibias 10u
Rbias ibias 0 10meg
* PD is low for the operating point (dc 0) and falls from the PD state at 20 ns in the transient
Vpd pd_src 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpd pd_src pd 50

Xdut ibias pd vbn vbpc vbp vcmi vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc vdda 0 bias

* estimated top-level routing, Metal2 at 0.1 fF/um, as in cocado_core
* bias lines to all six stages (600 um), VBPC to stages 3 to 6 (400 um), the booster_p lines
* and VSETP to stages 1 and 2 (250 um); 60, 40 and 25 fF
XCrvbn vbn 0 cap_cmim w=6.27u l=6.27u
XCrvcmi vcmi 0 cap_cmim w=6.27u l=6.27u
XCrvbp vbp 0 cap_cmim w=6.27u l=6.27u
XCrvsetn vsetn 0 cap_cmim w=6.27u l=6.27u
XCrvbbp vbbp 0 cap_cmim w=6.27u l=6.27u
XCrvbbns vbbns 0 cap_cmim w=6.27u l=6.27u
XCrvbbnc vbbnc 0 cap_cmim w=6.27u l=6.27u
XCrvbpc vbpc 0 cap_cmim w=5.11u l=5.11u
XCrvsetp vsetp 0 cap_cmim w=4.03u l=4.03u
XCrvbbn vbbn 0 cap_cmim w=4.03u l=4.03u
XCrvbbps vbbps 0 cap_cmim w=4.03u l=4.03u
XCrvbbpc vbbpc 0 cap_cmim w=4.03u l=4.03u

* stage node levels
* Every load device has its drain and source on the level that its node has in the stages,
* from the same ota_ac operating points as the presets of the residue and pm benches. The PMOS
* loads sit on their own supply, so that i(vdd) is the bias cell's alone.
.param level_tail={0.127-0.038*(vdd-1.2)}
.param level_ns={0.286-0.087*(vdd-1.2)}
.param level_ng={0.689-0.621*(vdd-1.2)}
.param level_ps={1.010+1.113*(vdd-1.2)}
.param level_pg={0.446+1.608*(vdd-1.2)}
.param level_bntail={0.833-0.371*(vdd-1.2)}
.param level_bnf={0.185-0.058*(vdd-1.2)}
.param level_bptail={0.617+1.550*(vdd-1.2)}
.param level_bpf={1.021+1.075*(vdd-1.2)}
Vload vload 0 {vdd}
Vmid mid 0 0.6
Vtail tail 0 {level_tail}
Vns ns 0 {level_ns}
Vng ng 0 {level_ng}
Vps ps 0 {level_ps}
Vpg pg 0 {level_pg}
Vbntail bntail 0 {level_bntail}
Vbnf bnf 0 {level_bnf}
Vbptail bptail 0 {level_bptail}
Vbpf bpf 0 {level_bpf}

* OTA tails: two stage 1-2 OTAs and four stage 3-6 OTAs
XLtail1 tail vbn 0 0 sg13_lv_nmos w=128u l=0.5u ng=16 m=2
XLtail3 tail vbn 0 0 sg13_lv_nmos w=64u l=0.5u ng=8 m=4

* stage 3-6 OTA PMOS cascodes, two a stage
XLcp ps vbpc mid vload sg13_lv_pmos w=24u l=0.5u ng=8 m=8

* booster_n of every stage: tail and two loads, two sinks, two cascodes, set point
XLbntail bntail vbbp vload vload sg13_lv_pmos w=24u l=2u ng=6 m=6
XLbnload ng vbbp vload vload sg13_lv_pmos w=4u l=2u m=12
XLbnsink bnf vbbns 0 0 sg13_lv_nmos w=6u l=1u ng=3 m=12
XLbncasc ng vbbnc bnf 0 sg13_lv_nmos w=2u l=0.3u m=12
XLbnset 0 vsetn bntail vload sg13_lv_pmos w=4.8u l=0.3u ng=2 m=6

* booster_p of stages 1 and 2, the same
XLbptail bptail vbbn 0 0 sg13_lv_nmos w=16u l=4u ng=8 m=2
XLbpload pg vbbn 0 0 sg13_lv_nmos w=2u l=4u m=4
XLbpsink bpf vbbps vload vload sg13_lv_pmos w=8u l=0.5u ng=4 m=4
XLbpcasc pg vbbpc bpf vload sg13_lv_pmos w=2u l=0.3u m=4
XLbpset vload vsetp bptail 0 sg13_lv_nmos w=7.2u l=0.3u ng=2 m=2

* VCMI reaches the OTA inputs and the capacitor top plates through the summing-node switches
* while a stage samples. The switches are held closed, with the bottom plates on 0.6 V.
* stages 1 and 2, four summing nodes: six 50 fF units each, summed into one capacitor
XLugsn sumug vload vcmi 0 sg13_lv_nmos w=20u l=0.2u ng=2 m=4
XLugsp sumug 0 vcmi vload sg13_lv_pmos w=60u l=0.2u ng=8 m=4
XLugin ns sumug tail 0 sg13_lv_nmos w=24u l=0.3u ng=8 m=4
XLugc sumug mid cap_cmim w=28.47u l=28.47u
* stages 3 to 6, eight summing nodes of eight 12.5 fF units
XLfasn sumfa vload vcmi 0 sg13_lv_nmos w=10u l=0.2u m=8
XLfasp sumfa 0 vcmi vload sg13_lv_pmos w=32u l=0.2u ng=4 m=8
XLfain ns sumfa tail 0 sg13_lv_nmos w=12u l=0.3u ng=4 m=8
XLfac sumfa mid cap_cmim w=23.17u l=23.17u
* the S6 dummy: top plates through closed switches, and the open bottom-plate gates
XLdusn sumdu vload vcmi 0 sg13_lv_nmos w=10u l=0.2u m=2
XLdusp sumdu 0 vcmi vload sg13_lv_pmos w=32u l=0.2u ng=4 m=2
XLduc sumdu mid cap_cmim w=11.56u l=11.56u
XLdujn mid 0 vcmi 0 sg13_lv_nmos w=30u l=0.2u m=2
XLdujp mid vload vcmi vload sg13_lv_pmos w=48u l=0.2u ng=4 m=2

* VBP refreshes the CMFB's 200 fF sensing capacitors through closed switches, twelve in all
XLcmsn refresh vload vbp 0 sg13_lv_nmos w=1u l=0.2u m=12
XLcmsp refresh 0 vbp vload sg13_lv_pmos w=2u l=0.2u m=12
XLcmc refresh mid cap_cmim w=39.97u l=39.97u

.control
save v(pd) v(vbn) v(vbp) v(vbpc) v(vcmi) v(vsetn) v(vsetp) v(vbbp) v(vbbns) v(vbbnc)
+ v(vbbn) v(vbbps) v(vbbpc) i(vdd)

* levels with PD low
op
set opplot = $curplot
let supply_ua = -1e6*i(vdd)
echo "supply_ua = $&supply_ua"
let levels = vector(12)
let k = 0
foreach line vbn vbp vbpc vcmi vsetn vsetp vbbp vbbns vbbnc vbbn vbbps vbbpc
  let levels[k] = v($line)
  let level_mv = 1e3*levels[k]
  echo "level_{$line}_mv = $&level_mv"
  let k = k + 1
end

* wake-up: from PD falling (20.1 ns) until the line stays within 1 % of its level
tran 0.5n 820n
let pd_na = -1e9*i(vdd)[0]
echo "pd_na = $&pd_na"
let ready_ns = 0
let unsettled = 0
let k = 0
foreach line vbn vbp vbpc vcmi vsetn vsetp vbbp vbbns vbbnc vbbn vbbps vbbpc
  let off = abs(v($line)/{$opplot}.levels[k] - 1)
  let k = k + 1
  meas tran entry_$line when off=0.01 fall=last
  let settle_ns = 1e9*entry_$line - 20.1
  echo "{$line}_ns = $&settle_ns"
  if settle_ns > ready_ns
    let ready_ns = settle_ns
  end
  if off[length(off) - 1] > 0.01
    let unsettled = unsettled + 1
    echo "$line is not settled at the end of the run"
  end
end
if unsettled = 0
  echo "ready_ns = $&ready_ns"
end
.endc
.end
