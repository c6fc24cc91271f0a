* refbuf_ibias: beta-multiplier (constant-gm) bias current reference, IHP SG13G2
*
* Sources IREF (about 10 uA, cascoded PMOS) from AVDD into the next block's NMOS diode stack.
* PD (AVDD level, active high) stops the core, clamps the bias lines and holds the start-up off;
* releasing PD re-arms the start-up.
*
* Core, two 10 uA branches, both cascoded with self-biased (resistor) cascode gates:
*   A: AVDD-MP1-MPC1-NC-RN-NB-MNC1-MN1-AVSS         (NMOS diode side: sets NB, NC)
*   B: AVDD-MP2-MPC2-PB-RC-PC-MNC2-MN2(x4)-NR-R0-AVSS (PMOS diode side: sets PB, PC)
* Square law, K = (W/L)MN2 / (W/L)MN1 = 4:
*   I = 2 (1 - 1/sqrt K)^2 / (beta1 R0^2) = 1 / (2 beta1 R0^2),   gm(MN1) = 2 (1 - 1/sqrt K) / R0 = 1 / R0
* The cascode drops I*RC and I*RN scale like Vov = 1/(beta1 R0), so they track every corner.
* Start-up: MPU (weak, switched off by PD through MPUS) pulls SU high while NB is low; XMSU then
* draws current from PC into NC. Once running, MS (gate NB) pulls SU to AVSS and XMSU sits at VGS = -V(NC): fully off.

.subckt refbuf_ibias IREF PD AVDD AVSS

* ---- core, NMOS side
* MN1: W/L 5, Vov about 0.2 V at 10 uA (tt); L = 2 um for matching with MN2 and output resistance
XMN1  n1 NB AVSS AVSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MN2: four repeats of MN1 (K = 4 sets gm(MN1) = 1/R0 and I = 1/(2 beta1 R0^2))
XMN2A n2 NB NR AVSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2B n2 NB NR AVSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2C n2 NB NR AVSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2D n2 NB NR AVSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MNC1, MNC2: NMOS cascodes, W/L 20 keeps VGS low so that I*RN leaves MN1, MN2 saturated;
* they fix VDS(MN2) near VDS(MN1), so I does not follow AVDD through MN2's output resistance
XMNC1 NB NC n1 AVSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNC2 PC NC n2 AVSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* R0: about 9.6 kOhm sets I = 1/(2 beta1 R0^2) = 10 uA at tt; rppd, 2 um wide for matching
XR0   NR AVSS AVSS rppd w=2u l=74u b=0
* RN: NMOS cascode gate drop I*RN, about 0.4 V = Vov(MN1) + margin for VDS(MN1)
XRN   NC NB AVSS rppd w=1u l=150u b=0

* ---- core, PMOS side
* MP1, MP2: W/L 16, Vov about 0.2 V at 10 uA (tt): low Vov leaves IREF compliance above 1.9 V at 3.0 V
XMP1  p1 PB AVDD AVDD sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMP2  p2 PB AVDD AVDD sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* MPC1, MPC2: PMOS cascodes, W/L 32, low VSG so that MP1, MP2 stay saturated with I*RC
XMPC1 NC PC p1 AVDD sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMPC2 PB PC p2 AVDD sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* RC: PMOS cascode gate drop I*RC, about 0.35 V = Vov(MP) + margin
XRC   PB PC AVSS rppd w=1u l=130u b=0
* CPB: PB decoupled to AVDD (supply rejection at 100 kHz: PB follows AVDD); 20x20 um, 0.6 pF
XCPB  AVDD PB cap_cmim w=20u l=20u
* CPC: PC decoupled to AVDD, same reason; 20x20 um, 0.6 pF
XCPC  AVDD PC cap_cmim w=20u l=20u

* ---- output: cascoded copy of MP2/MPC2, 1:1 (IREF = I)
XMP5  p5 PB AVDD AVDD sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMOUT IREF PC p5 AVDD sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* ---- start-up
* MPUS: PD switch of the pull-up, small, so that the PD edge injects little charge towards SU
XMPUS su1 PD AVDD AVDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MPU: weak pull-up of SU, W/L 1/200 (about 0.45 uA at tt); gate held at AVSS so that its large channel
* charge never moves (with its gate on PD, the PD edge kicked SU to 3.2 V and XMSU drew 115 uA)
XMPU  SU AVSS su1 AVDD sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MS: senses NB; W/L 4 sinks MPU's current with SU well below VT once NB is at VGS(MN1)
XMS   SU NB AVSS AVSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* XMSU: start-up device, PC to NC; W/L 2 gives tens of uA at start, off at VGS = -V(NC) once running
XMSU  PC SU NC AVSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- power-down
* MPI, MNI: inverter at AVDD level, PDB = not PD, minimum-ish sizes (drives two clamp gates)
XMPI  PDB PD AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNI  PDB PD AVSS AVSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MPD1, MPD2: clamp PB and PC to AVDD (all PMOS off, IREF = 0); W/L 4 discharges CPB, CPC in ns
XMPD1 PB PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD2 PC PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MND1, MND2: clamp NB and NC to AVSS (all NMOS off)
XMND1 NB PD AVSS AVSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 NC PD AVSS AVSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MND3: holds SU (XMSU's gate) at AVSS in power-down
XMND3 SU PD AVSS AVSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends refbuf_ibias
