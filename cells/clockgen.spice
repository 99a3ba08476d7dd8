* clockgen: PD-gated two-phase non-overlapping clock with early, DAC and strobe phases
.subckt clockgen CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB SO SE FS CLKD VDDA VSS

* clock input gate, cg = NAND(CLK, run)
* This NAND and the wake NOR below are the only gates on CLK, 1.8 fF together at ff. In PD run is
* low, so cg, wk and everything behind them stand still while CLK keeps running. CLK sits on the
* top NMOS and the bottom PMOS, where no internal node follows it.
* Sized for a fan-out of about three into the clock buffer.
XMc0p cg CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc0n cg CLK cgx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc1p cg run VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc1n cgx run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* wake request, wk = NOR(CLK, PD): CLK and PD are both low
* Minimum devices: the request only has to set the run latch within half a period.
XMw0p wkx CLK VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMw1p wk PD wkx VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMw0n wk CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMw1n wk PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* park request, parkb = NAND(ckn, pdb, PD): the clock is low, phi2 is off and PD is still high
* Small static gate. The PMOS are off in PD, so they are long for leakage. The stack order of this
* gate and of the run latch below is the one with which the operating point of every deck here
* converges at every corner (see the design notes).
XMq0p parkb ckn VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1
XMq1p parkb pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1
XMq2p parkb PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1
XMq0n parkb PD pkx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq1n pkx pdb pky VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq2n pky ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* run latch, runb = NOT(wk OR (run AND parkb)), set by a wake request and cleared by a park request
* Small static gates, PMOS twice the NMOS.
XMa0n runb wk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa1n runb run ax VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa2n ax parkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa0p runb wk ay VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMa1p ay run VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMa2p ay parkb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrn run runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp run runb VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1

* internal clock ck and its inverse ckn
* Tapered by about three a stage up to the 90 fF of the request gates and latches. The devices
* that are off in PD are long (PMOS) or narrow (NMOS) for leakage.
XMb1n ck1 cg VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1p ck1 cg VDDA VDDA sg13_lv_pmos w=1.5u l=0.2u ng=1
XMb2n ckn ck1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMb2p ckn ck1 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1
XMb3n ck ckn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMb3p ck ckn VDDA VDDA sg13_lv_pmos w=16u l=0.3u ng=2

* PD latch for phi1, transparent while ck is low
* Pass gate and inverter as in the first cut. The keeper is weak against the pass gate, and its
* NMOS is two minimum devices in series because a long NMOS leaks more in this kit.
XMlan PD ckn pda VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlap PD ck pda VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMian ena pda VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMiap ena pda VDDA VDDA sg13_lv_pmos w=2u l=0.2u ng=1
XMkan pda ena kax VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkam kax ena VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkap pda ena VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1

* phi1 header enable, dis1 = NOT(ena), small static gate
XMjn dis1 ena VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMjp dis1 ena VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* PD latch for phi2, transparent while ck is high
* Pass gate and inverter as in the first cut, weak keeper. While the clock is parked, runb pulls
* sb low, so a parked clock generator never holds phi2 on, from any power-up state.
XMlbn ena ck sb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlbp ena ckn sb VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMibn pdb sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMibp pdb sb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMkbn sb pdb VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMkbp sb pdb VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1
XMsf sb runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* phi2 footer and header enables, en2 = NAND(dis1, pdb) and dis2 = NOT(en2)
* Small static gates. ena keeps the phi2 footers on from the moment PD falls, so the operating
* point with PD low has no floating stack node whichever state latch B takes.
XMjbn en2 dis1 jbx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMjbm jbx pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMjbp en2 dis1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.2u ng=1
XMjbq en2 pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.2u ng=1
XMjcn dis2 en2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMjcp dis2 en2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* phase requests, each held off by the other phase through an RC delay
* The RC delays set most of the non-overlap and track the driver delays only loosely. The request
* gates keep the first cut's sizes, NMOS three in series for r1b and PMOS three in series for r2.
* r2's PD device is the one with the whole supply across it in PD, so it is longer.
XMr1n1 r1b ck r1x VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMr1n2 r1x ena r1y VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMr1n3 r1y p2bslow VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMr1p1 r1b ck VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XMr1p2 r1b ena VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XMr1p3 r1b p2bslow VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XRd2 P2B p2bslow VSS rppd w=0.5u l=11u
XCd2 p2bslow VSS cap_cmim w=8u l=8u

XMr2p1 r2x ck VDDA VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMr2p2 r2y pdb r2x VDDA sg13_lv_pmos w=24u l=0.3u ng=3
XMr2p3 r2 p1slow r2y VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMr2n1 r2 ck VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMr2n2 r2 pdb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMr2n3 r2 p1slow VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRd1 P1 p1slow VSS rppd w=0.5u l=9u
XCd1 p1slow VSS cap_cmim w=8u l=8u

* In every phase driver the devices that are off in PD start the phase, so each of them sits on
* a footer (ena, en2) or header (dis1, dis2) that is off in PD. The ending edges come from the
* devices that are on in PD and stay as fast as in the first cut. Footers and headers are as
* narrow as the start edges allow: each start is 0.2 to 0.6 ns later than in the first cut.

* phi1 early phase
* End devices as in the first cut, sized for the bottom-plate switches. Start devices as in the
* first cut, footer and header at half their width.
XMe1n P1E r1b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMe1p P1E r1b e1h VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMe1h e1h dis1 VDDA VDDA sg13_lv_pmos w=12u l=0.2u ng=2
XMe2p P1EB P1E VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=5
XMe2n P1EB P1E e2s VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMe2f e2s ena VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1

* phi1, falling only after P1E has fallen
* k1 ends phi1 through its NMOS, 20 um each for the early lead at ss. The P1B driver is sized for
* the switch load (about 3 pF), its start NMOS cut to 48 um because the 24 um footer limits it
* anyway. P1's start PMOS keeps the first cut's size on a 32 um header.
XMk1n1 k1 r1b k1x VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMk1n2 k1x P1EB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMk1p1 k1 r1b k1h VDDA sg13_lv_pmos w=28u l=0.2u ng=4
XMk1p2 k1 P1EB k1h VDDA sg13_lv_pmos w=28u l=0.2u ng=4
XMk1h k1h dis1 VDDA VDDA sg13_lv_pmos w=40u l=0.2u ng=5
XMh1p P1B k1 VDDA VDDA sg13_lv_pmos w=128u l=0.13u ng=16
XMh1n P1B k1 h1s VSS sg13_lv_nmos w=48u l=0.13u ng=8
XMh1f h1s ena VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMh2n P1 P1B VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMh2p P1 P1B h2h VDDA sg13_lv_pmos w=56u l=0.2u ng=7
XMh2h h2h dis1 VDDA VDDA sg13_lv_pmos w=32u l=0.2u ng=4

* phi1 DAC phase
* DAC gating load as in the first cut. The PMOS pair is off in PD, so it is long and a little wider.
* The RC is shorter than in the first cut by the 0.5 ns that the footers add to P1B's fall, so the
* DAC window is as long as before and the strobe still leads the DAC by 3 ns at ff.
XMd1p1 d1x P1B VDDA VDDA sg13_lv_pmos w=12u l=0.2u ng=2
XMd1p2 P1D p1bdac d1x VDDA sg13_lv_pmos w=12u l=0.2u ng=2
XMd1n1 P1D P1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1n2 P1D p1bdac VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1in P1DB P1D d1s VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1f d1s ena VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd1ip P1DB P1D VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XRdd1 P1B p1bdac VSS rppd w=0.5u l=33u
XCdd1 p1bdac VSS cap_cmim w=10u l=10u

* phi2 early phase
* As phi1's early phase.
XMf1p P2EB r2 VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=5
XMf1n P2EB r2 f1s VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMf1f f1s en2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMf2n P2E P2EB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMf2p P2E P2EB f2h VDDA sg13_lv_pmos w=24u l=0.2u ng=3
XMf2h f2h dis2 VDDA VDDA sg13_lv_pmos w=12u l=0.2u ng=2

* phi2, falling only after P2E has fallen
* The RC on P2E stretches the early lead, because this path is two stages shorter than phi1's.
* Sizes as in the first cut, with a footer on k2b and header on P2 as for phi1.
XMk2p1 k2x r2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMk2p2 k2b p2eslow k2x VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XMk2n1 k2b r2 k2s VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMk2n2 k2b p2eslow k2s VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMk2f k2s en2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XRe2 P2E p2eslow VSS rppd w=0.5u l=2u
XCe2 p2eslow VSS cap_cmim w=6u l=6u
XMg1n P2 k2b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMg1p P2 k2b g1h VDDA sg13_lv_pmos w=56u l=0.2u ng=7
XMg1h g1h dis2 VDDA VDDA sg13_lv_pmos w=32u l=0.2u ng=4
XMg2p P2B P2 VDDA VDDA sg13_lv_pmos w=128u l=0.13u ng=16
XMg2n P2B P2 g2s VSS sg13_lv_nmos w=48u l=0.13u ng=8
XMg2f g2s en2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4

* phi2 DAC phase
* As phi1's DAC phase.
XMd2p1 d2x P2B VDDA VDDA sg13_lv_pmos w=12u l=0.2u ng=2
XMd2p2 P2D p2bdac d2x VDDA sg13_lv_pmos w=12u l=0.2u ng=2
XMd2n1 P2D P2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2n2 P2D p2bdac VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2in P2DB P2D d2s VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2f d2s en2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd2ip P2DB P2D VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XRdd2 P2B p2bdac VSS rppd w=0.5u l=33u
XCdd2 p2bdac VSS cap_cmim w=10u l=10u

* stage strobes, SO = NOR(P1E, pdb) for the S1, S3 and S5 comparators and SE = NOR(P2E, dis1)
* for S2, S4 and S6
* The strobes start from the early phases, so the comparators decide while the stage ahead still
* holds its residue in feedback. Strobed after P1 and P2, they saw that output move by up to 47 mV
* at ss, beyond the 31 mV that the flip-around stages' redundancy absorbs.
* Sizes as in the first cut. The PD device of each PMOS pair has the whole supply across it in
* PD, so it is long.
XMsop1 sox P1E VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMsop2 SO pdb sox VDDA sg13_lv_pmos w=10u l=0.3u ng=2
XMson1 SO P1E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMson2 SO pdb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMsep1 sex P2E VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMsep2 SE dis1 sex VDDA sg13_lv_pmos w=10u l=0.3u ng=2
XMsen1 SE P2E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMsen2 SE dis1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* flash strobe, FS = NOR(P1E, pdb), as SO but for the three flash comparators alone
* The flash has no redundancy, so its strobe must come well before S6 lets go of its residue. On
* SO's nine comparators it came too late, and on P1EB it was high in PD, where the flash latches
* then flipped as S6's floating outputs drifted.
XMfsp1 fsx P1E VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XMfsp2 FS pdb fsx VDDA sg13_lv_pmos w=10u l=0.3u ng=2
XMfsn1 FS P1E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMfsn2 FS pdb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* logic clock
* Drives the logic's clock input. The PMOS is off in PD, so it is long.
XMcdn CLKD r1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMcdp CLKD r1b VDDA VDDA sg13_lv_pmos w=2u l=0.2u ng=1

.ends clockgen
