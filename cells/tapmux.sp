* tapmux: one line's tap selector and output buffers (identical on both lines)
* Ports: T2 T4 T6 T8 (the line's starved nodes after stages 2/4/6/8, rising on firing), FULL
*        (after stage 10), TAP1 TAP0 (static VDDD-level select: 00 = stage 2, 01 = 4, 10 = 6,
*        11 = 8), TAPO (selected tap, rising, to an auxiliary detector), FULLO (full line,
*        rising, to the main and one auxiliary detector), VDDA, VDDD, VSS.
* Function: a static decoder on VDDD drives four tri-state inverters onto one node and an
* inverter restores the polarity. The full line goes through the same tri-state inverter onto a
* node with three dummy (off) branches and the same output inverter, so the full and the tap
* paths have the same delay. VDDD-level selects drive VDDA gates directly (PMOS gate above VDDA
* is off).
.subckt tapmux T2 T4 T6 T8 FULL TAP1 TAP0 TAPO FULLO VDDA VDDD VSS
XMI1p t1b TAP1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ decoder (VDDD, static)
XMI1n t1b TAP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ decoder (VDDD, static)
XMI0p t0b TAP0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ decoder (VDDD, static)
XMI0n t0b TAP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ decoder (VDDD, static)
XMN2a nm2 TAP1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR: select tap 2 (static)
XMN2b s2 TAP0 nm2 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR series pull-up
XMN2c s2 TAP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMN2d s2 TAP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMS2p sb2 s2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ select complement (static)
XMS2n sb2 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ select complement (static)
XMN4a nm4 TAP1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR: select tap 4 (static)
XMN4b s4 t0b nm4 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR series pull-up
XMN4c s4 TAP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMN4d s4 t0b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMS4p sb4 s4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ select complement (static)
XMS4n sb4 s4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ select complement (static)
XMN6a nm6 t1b VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR: select tap 6 (static)
XMN6b s6 TAP0 nm6 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR series pull-up
XMN6c s6 t1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMN6d s6 TAP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMS6p sb6 s6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ select complement (static)
XMS6n sb6 s6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ select complement (static)
XMN8a nm8 t1b VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR: select tap 8 (static)
XMN8b s8 t0b nm8 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR series pull-up
XMN8c s8 t1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMN8d s8 t0b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR pull-down
XMS8p sb8 s8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ select complement (static)
XMS8n sb8 s8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ select complement (static)
XMT2a mt2u sb2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMT2b tn T2 mt2u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ tap 2 tri-state inverter, signal device; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMT2c tn T2 mt2d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tap 2 tri-state inverter, signal device
XMT2d mt2d s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMT4a mt4u sb4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMT4b tn T4 mt4u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ tap 4 tri-state inverter, signal device; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMT4c tn T4 mt4d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tap 4 tri-state inverter, signal device
XMT4d mt4d s4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMT6a mt6u sb6 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMT6b tn T6 mt6u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ tap 6 tri-state inverter, signal device; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMT6c tn T6 mt6d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tap 6 tri-state inverter, signal device
XMT6d mt6d s6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMT8a mt8u sb8 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMT8b tn T8 mt8u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ tap 8 tri-state inverter, signal device; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMT8c tn T8 mt8d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tap 8 tri-state inverter, signal device
XMT8d mt8d s8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMF0a mf0u VSS VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMF0b fn FULL mf0u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ full-line tri-state inverter, always on (same as a tap); weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMF0c fn FULL mf0d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ full-line tri-state inverter, always on (same as a tap)
XMF0d mf0d VDDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMF1a mf1u VDDD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMF1b fn VDDA mf1u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dummy off branch 1: the full node sees the tap node load; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMF1c fn VDDA mf1d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy off branch 1: the full node sees the tap node load
XMF1d mf1d VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMF2a mf2u VDDD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMF2b fn VDDA mf2u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dummy off branch 2: the full node sees the tap node load; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMF2c fn VDDA mf2d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy off branch 2: the full node sees the tap node load
XMF2d mf2d VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMF3a mf3u VDDD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable pull-up (static)
XMF3b fn VDDA mf3u VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dummy off branch 3: the full node sees the tap node load; weak PMOS: on the slow ramp it only draws crowbar, it acts on reset
XMF3c fn VDDA mf3d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy off branch 3: the full node sees the tap node load
XMF3d mf3d VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ enable pull-down (static)
XMOTp TAPO tn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tap output inverter: drives one detector input
XMOTn TAPO tn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tap output inverter: drives one detector input
XMOFp FULLO fn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ full output inverter: same size; drives two detector inputs
XMOFn FULLO fn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ full output inverter: same size; drives two detector inputs
.ends tapmux
