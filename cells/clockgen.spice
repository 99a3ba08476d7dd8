* clockgen: PD-gated two-phase non-overlapping clock with early, DAC and strobe phases
.subckt clockgen CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB SO SE CLKD VDDA VSS

* clock inverse for the PD latches only
* Keep it small, because it is the one node that still toggles in PD.
XMi0n clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi0p clkb CLK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* PD latch for phi1, transparent while CLK is low
XMlan PD clkb pda VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlap PD CLK pda VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMian ena pda VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMiap ena pda VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMkan pda ena VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMkap pda ena VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1

* PD latch for phi2, transparent while CLK is high
XMlbn ena CLK sb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlbp ena clkb sb VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMibn pdb sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMibp pdb sb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMkbn sb pdb VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMkbp sb pdb VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1

* phase requests, each held off by the other phase through an RC delay
* The RC delays set most of the non-overlap and track the driver delays only loosely.
XMr1n1 r1b CLK r1x VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMr1n2 r1x ena r1y VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMr1n3 r1y p2bslow VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMr1p1 r1b CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XMr1p2 r1b ena VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XMr1p3 r1b p2bslow VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XRd2 P2B p2bslow VSS rppd w=0.5u l=14u
XCd2 p2bslow VSS cap_cmim w=8u l=8u

XMr2p1 r2x CLK VDDA VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMr2p2 r2y pdb r2x VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMr2p3 r2 p1slow r2y VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMr2n1 r2 CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMr2n2 r2 pdb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMr2n3 r2 p1slow VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRd1 P1 p1slow VSS rppd w=0.5u l=12u
XCd1 p1slow VSS cap_cmim w=8u l=8u

* phi1 early phase
XMe1n P1E r1b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMe1p P1E r1b VDDA VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMe2n P1EB P1E VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMe2p P1EB P1E VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=5

* phi1, falling only after P1E has fallen
XMk1n1 k1 r1b k1x VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMk1n2 k1x P1EB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMk1p1 k1 r1b VDDA VDDA sg13_lv_pmos w=28u l=0.2u ng=4
XMk1p2 k1 P1EB VDDA VDDA sg13_lv_pmos w=28u l=0.2u ng=4
XMh1n P1B k1 h1s VSS sg13_lv_nmos w=88u l=0.13u ng=16
XMh1f h1s ena VSS VSS sg13_lv_nmos w=128u l=0.13u ng=16
XMh1p P1B k1 VDDA VDDA sg13_lv_pmos w=128u l=0.13u ng=16
XMh2n P1 P1B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMh2p P1 P1B VDDA VDDA sg13_lv_pmos w=56u l=0.2u ng=7

* phi1 DAC phase
XMd1p1 d1x P1B VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMd1p2 P1D p1bdac d1x VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMd1n1 P1D P1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1n2 P1D p1bdac VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1in P1DB P1D VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1ip P1DB P1D VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XRdd1 P1B p1bdac VSS rppd w=0.5u l=40u
XCdd1 p1bdac VSS cap_cmim w=10u l=10u

* phi2 early phase
XMf1n P2EB r2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMf1p P2EB r2 VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=5
XMf2n P2E P2EB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMf2p P2E P2EB VDDA VDDA sg13_lv_pmos w=24u l=0.2u ng=3

* phi2, falling only after P2E has fallen
* The RC on P2E stretches the early lead, because this path is two stages shorter than phi1's.
XMk2p1 k2x r2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMk2p2 k2b p2eslow k2x VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMk2n1 k2b r2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMk2n2 k2b p2eslow VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XRe2 P2E p2eslow VSS rppd w=0.5u l=2u
XCe2 p2eslow VSS cap_cmim w=6u l=6u
XMg1n P2 k2b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMg1p P2 k2b VDDA VDDA sg13_lv_pmos w=56u l=0.2u ng=7
XMg2n P2B P2 g2s VSS sg13_lv_nmos w=88u l=0.13u ng=16
XMg2f g2s sb VSS VSS sg13_lv_nmos w=128u l=0.13u ng=16
XMg2p P2B P2 VDDA VDDA sg13_lv_pmos w=128u l=0.13u ng=16

* phi2 DAC phase
XMd2p1 d2x P2B VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMd2p2 P2D p2bdac d2x VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMd2n1 P2D P2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2n2 P2D p2bdac VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2in P2DB P2D VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2ip P2DB P2D VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XRdd2 P2B p2bdac VSS rppd w=0.5u l=40u
XCdd2 p2bdac VSS cap_cmim w=10u l=10u

* strobes
XMsop1 sox P1 VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMsop2 SO pdb sox VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMson1 SO P1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMson2 SO pdb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMsep1 sex P2 VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMsep2 SE pda sex VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMsen1 SE P2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMsen2 SE pda VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* logic clock
XMcdn CLKD r1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMcdp CLKD r1b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends clockgen
