* Current-steering array

.subckt array T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 F0 F1 F2 F3 F4 F5 F6 CLK PD OUTP OUTN VBN VCASN VDDA VSSA

* The wires are estimated from the floorplan until the drivers are drawn. The
* clock buffers and the fine section with its drivers sit beside the row's
* centre, and each MSB driver sits above its own cell in the 470 um row, so
* the farthest driver is 240 um from the leaves. Every clock stub is routed to
* that length, so no driver sees a shorter wire than another.
*   met1, 0.14 um: 0.125 ohm/sq (0.89 ohm/um), 0.1 fF/um with its neighbours
*   met2, 0.42 um: 0.125 ohm/sq (0.3 ohm/um), 0.1 fF/um with its neighbours
* Each wire is a resistor with half its capacitance at either end.

XCLOCK CLK PD CK0 CK1 CK2 CK3 VDDA VSSA clock_tree

* Spread the thermometer lines over the leaves in code order, so a leaf's offset
* alternates from level to level rather than growing with the code. Two dummy
* loads give every leaf six. A dummy is a copy of the driver's local clock
* buffer, so keep its sizes equal to the driver's.

* leaf CK0
RCKT0 CK0 CKT0 71 ; 240 um of met2
CCKT0A CK0 VSSA 12f
CCKT0B CKT0 VSSA 12f
RCKT4 CK0 CKT4 71 ; 240 um of met2
CCKT4A CK0 VSSA 12f
CCKT4B CKT4 VSSA 12f
RCKT8 CK0 CKT8 71 ; 240 um of met2
CCKT8A CK0 VSSA 12f
CCKT8B CKT8 VSSA 12f
RCKT12 CK0 CKT12 71 ; 240 um of met2
CCKT12A CK0 VSSA 12f
CCKT12B CKT12 VSSA 12f
RCKF4 CK0 CKF4 71 ; 240 um of met2
CCKF4A CK0 VSSA 12f
CCKF4B CKF4 VSSA 12f
RCKF0 CK0 CKF0 71 ; 240 um of met2
CCKF0A CK0 VSSA 12f
CCKF0B CKF0 VSSA 12f

* leaf CK1
RCKT1 CK1 CKT1 71 ; 240 um of met2
CCKT1A CK1 VSSA 12f
CCKT1B CKT1 VSSA 12f
RCKT5 CK1 CKT5 71 ; 240 um of met2
CCKT5A CK1 VSSA 12f
CCKT5B CKT5 VSSA 12f
RCKT9 CK1 CKT9 71 ; 240 um of met2
CCKT9A CK1 VSSA 12f
CCKT9B CKT9 VSSA 12f
RCKT13 CK1 CKT13 71 ; 240 um of met2
CCKT13A CK1 VSSA 12f
CCKT13B CKT13 VSSA 12f
RCKF5 CK1 CKF5 71 ; 240 um of met2
CCKF5A CK1 VSSA 12f
CCKF5B CKF5 VSSA 12f
RCKF1 CK1 CKF1 71 ; 240 um of met2
CCKF1A CK1 VSSA 12f
CCKF1B CKF1 VSSA 12f

* leaf CK2
RCKT2 CK2 CKT2 71 ; 240 um of met2
CCKT2A CK2 VSSA 12f
CCKT2B CKT2 VSSA 12f
RCKT6 CK2 CKT6 71 ; 240 um of met2
CCKT6A CK2 VSSA 12f
CCKT6B CKT6 VSSA 12f
RCKT10 CK2 CKT10 71 ; 240 um of met2
CCKT10A CK2 VSSA 12f
CCKT10B CKT10 VSSA 12f
RCKT14 CK2 CKT14 71 ; 240 um of met2
CCKT14A CK2 VSSA 12f
CCKT14B CKT14 VSSA 12f
RCKF6 CK2 CKF6 71 ; 240 um of met2
CCKF6A CK2 VSSA 12f
CCKF6B CKF6 VSSA 12f
RCKD2 CK2 CKD2 71 ; 240 um of met2
CCKD2A CK2 VSSA 12f
CCKD2B CKD2 VSSA 12f
XDB1P2 CKBD2 CKD2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as XB1P in the driver
XDB1N2 CKBD2 CKD2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as XB1N in the driver
XDB2P2 CKID2 CKBD2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; same as XB2P in the driver
XDB2N2 CKID2 CKBD2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; same as XB2N in the driver

* leaf CK3
RCKT3 CK3 CKT3 71 ; 240 um of met2
CCKT3A CK3 VSSA 12f
CCKT3B CKT3 VSSA 12f
RCKT7 CK3 CKT7 71 ; 240 um of met2
CCKT7A CK3 VSSA 12f
CCKT7B CKT7 VSSA 12f
RCKT11 CK3 CKT11 71 ; 240 um of met2
CCKT11A CK3 VSSA 12f
CCKT11B CKT11 VSSA 12f
RCKF2 CK3 CKF2 71 ; 240 um of met2
CCKF2A CK3 VSSA 12f
CCKF2B CKF2 VSSA 12f
RCKF3 CK3 CKF3 71 ; 240 um of met2
CCKF3A CK3 VSSA 12f
CCKF3B CKF3 VSSA 12f
RCKD3 CK3 CKD3 71 ; 240 um of met2
CCKD3A CK3 VSSA 12f
CCKD3B CKD3 VSSA 12f
XDB1P3 CKBD3 CKD3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as XB1P in the driver
XDB1N3 CKBD3 CKD3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as XB1N in the driver
XDB2P3 CKID3 CKBD3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; same as XB2P in the driver
XDB2N3 CKID3 CKBD3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; same as XB2N in the driver

* Logic outputs, min-width met2 from the logic beside the row's centre,
* 50 um plus the driver's distance from the centre
RWT0 T0 T0W 44.6 ; 50 um
CWT0A T0 VSSA 2.5f
CWT0B T0W VSSA 2.5f
RWT1 T1 T1W 71.4 ; 80 um
CWT1A T1 VSSA 4f
CWT1B T1W VSSA 4f
RWT2 T2 T2W 71.4 ; 80 um
CWT2A T2 VSSA 4f
CWT2B T2W VSSA 4f
RWT3 T3 T3W 98.2 ; 110 um
CWT3A T3 VSSA 5.5f
CWT3B T3W VSSA 5.5f
RWT4 T4 T4W 98.2 ; 110 um
CWT4A T4 VSSA 5.5f
CWT4B T4W VSSA 5.5f
RWT5 T5 T5W 125 ; 140 um
CWT5A T5 VSSA 7f
CWT5B T5W VSSA 7f
RWT6 T6 T6W 125 ; 140 um
CWT6A T6 VSSA 7f
CWT6B T6W VSSA 7f
RWT7 T7 T7W 152 ; 170 um
CWT7A T7 VSSA 8.5f
CWT7B T7W VSSA 8.5f
RWT8 T8 T8W 152 ; 170 um
CWT8A T8 VSSA 8.5f
CWT8B T8W VSSA 8.5f
RWT9 T9 T9W 179 ; 200 um
CWT9A T9 VSSA 10f
CWT9B T9W VSSA 10f
RWT10 T10 T10W 179 ; 200 um
CWT10A T10 VSSA 10f
CWT10B T10W VSSA 10f
RWT11 T11 T11W 205 ; 230 um
CWT11A T11 VSSA 11.5f
CWT11B T11W VSSA 11.5f
RWT12 T12 T12W 205 ; 230 um
CWT12A T12 VSSA 11.5f
CWT12B T12W VSSA 11.5f
RWT13 T13 T13W 232 ; 260 um
CWT13A T13 VSSA 13f
CWT13B T13W VSSA 13f
RWT14 T14 T14W 232 ; 260 um
CWT14A T14 VSSA 13f
CWT14B T14W VSSA 13f
RWF0 F0 F0W 53.6 ; 60 um
CWF0A F0 VSSA 3f
CWF0B F0W VSSA 3f
RWF1 F1 F1W 53.6 ; 60 um
CWF1A F1 VSSA 3f
CWF1B F1W VSSA 3f
RWF2 F2 F2W 53.6 ; 60 um
CWF2A F2 VSSA 3f
CWF2B F2W VSSA 3f
RWF3 F3 F3W 53.6 ; 60 um
CWF3A F3 VSSA 3f
CWF3B F3W VSSA 3f
RWF4 F4 F4W 53.6 ; 60 um
CWF4A F4 VSSA 3f
CWF4B F4W VSSA 3f
RWF5 F5 F5W 53.6 ; 60 um
CWF5A F5 VSSA 3f
CWF5B F5W VSSA 3f
RWF6 F6 F6W 53.6 ; 60 um
CWF6A F6 VSSA 3f
CWF6B F6W VSSA 3f

* thermometer drivers
XDT0 T0W CKT0 DPT0D DNT0D VDDA VSSA switch_driver
XDT1 T1W CKT1 DPT1D DNT1D VDDA VSSA switch_driver
XDT2 T2W CKT2 DPT2D DNT2D VDDA VSSA switch_driver
XDT3 T3W CKT3 DPT3D DNT3D VDDA VSSA switch_driver
XDT4 T4W CKT4 DPT4D DNT4D VDDA VSSA switch_driver
XDT5 T5W CKT5 DPT5D DNT5D VDDA VSSA switch_driver
XDT6 T6W CKT6 DPT6D DNT6D VDDA VSSA switch_driver
XDT7 T7W CKT7 DPT7D DNT7D VDDA VSSA switch_driver
XDT8 T8W CKT8 DPT8D DNT8D VDDA VSSA switch_driver
XDT9 T9W CKT9 DPT9D DNT9D VDDA VSSA switch_driver
XDT10 T10W CKT10 DPT10D DNT10D VDDA VSSA switch_driver
XDT11 T11W CKT11 DPT11D DNT11D VDDA VSSA switch_driver
XDT12 T12W CKT12 DPT12D DNT12D VDDA VSSA switch_driver
XDT13 T13W CKT13 DPT13D DNT13D VDDA VSSA switch_driver
XDT14 T14W CKT14 DPT14D DNT14D VDDA VSSA switch_driver

* fine drivers
XDF0 F0W CKF0 DPF0D DNF0D VDDA VSSA switch_driver
XDF1 F1W CKF1 DPF1D DNF1D VDDA VSSA switch_driver
XDF2 F2W CKF2 DPF2D DNF2D VDDA VSSA switch_driver
XDF3 F3W CKF3 DPF3D DNF3D VDDA VSSA switch_driver
XDF4 F4W CKF4 DPF4D DNF4D VDDA VSSA switch_driver
XDF5 F5W CKF5 DPF5D DNF5D VDDA VSSA switch_driver
XDF6 F6W CKF6 DPF6D DNF6D VDDA VSSA switch_driver

* Switch gate wires, 20 um of min-width met1 from each driver down to its pair
RWDPT0 DPT0D DPT0 18
CWDPT0A DPT0D VSSA 1f
CWDPT0B DPT0 VSSA 1f
RWDNT0 DNT0D DNT0 18
CWDNT0A DNT0D VSSA 1f
CWDNT0B DNT0 VSSA 1f
RWDPT1 DPT1D DPT1 18
CWDPT1A DPT1D VSSA 1f
CWDPT1B DPT1 VSSA 1f
RWDNT1 DNT1D DNT1 18
CWDNT1A DNT1D VSSA 1f
CWDNT1B DNT1 VSSA 1f
RWDPT2 DPT2D DPT2 18
CWDPT2A DPT2D VSSA 1f
CWDPT2B DPT2 VSSA 1f
RWDNT2 DNT2D DNT2 18
CWDNT2A DNT2D VSSA 1f
CWDNT2B DNT2 VSSA 1f
RWDPT3 DPT3D DPT3 18
CWDPT3A DPT3D VSSA 1f
CWDPT3B DPT3 VSSA 1f
RWDNT3 DNT3D DNT3 18
CWDNT3A DNT3D VSSA 1f
CWDNT3B DNT3 VSSA 1f
RWDPT4 DPT4D DPT4 18
CWDPT4A DPT4D VSSA 1f
CWDPT4B DPT4 VSSA 1f
RWDNT4 DNT4D DNT4 18
CWDNT4A DNT4D VSSA 1f
CWDNT4B DNT4 VSSA 1f
RWDPT5 DPT5D DPT5 18
CWDPT5A DPT5D VSSA 1f
CWDPT5B DPT5 VSSA 1f
RWDNT5 DNT5D DNT5 18
CWDNT5A DNT5D VSSA 1f
CWDNT5B DNT5 VSSA 1f
RWDPT6 DPT6D DPT6 18
CWDPT6A DPT6D VSSA 1f
CWDPT6B DPT6 VSSA 1f
RWDNT6 DNT6D DNT6 18
CWDNT6A DNT6D VSSA 1f
CWDNT6B DNT6 VSSA 1f
RWDPT7 DPT7D DPT7 18
CWDPT7A DPT7D VSSA 1f
CWDPT7B DPT7 VSSA 1f
RWDNT7 DNT7D DNT7 18
CWDNT7A DNT7D VSSA 1f
CWDNT7B DNT7 VSSA 1f
RWDPT8 DPT8D DPT8 18
CWDPT8A DPT8D VSSA 1f
CWDPT8B DPT8 VSSA 1f
RWDNT8 DNT8D DNT8 18
CWDNT8A DNT8D VSSA 1f
CWDNT8B DNT8 VSSA 1f
RWDPT9 DPT9D DPT9 18
CWDPT9A DPT9D VSSA 1f
CWDPT9B DPT9 VSSA 1f
RWDNT9 DNT9D DNT9 18
CWDNT9A DNT9D VSSA 1f
CWDNT9B DNT9 VSSA 1f
RWDPT10 DPT10D DPT10 18
CWDPT10A DPT10D VSSA 1f
CWDPT10B DPT10 VSSA 1f
RWDNT10 DNT10D DNT10 18
CWDNT10A DNT10D VSSA 1f
CWDNT10B DNT10 VSSA 1f
RWDPT11 DPT11D DPT11 18
CWDPT11A DPT11D VSSA 1f
CWDPT11B DPT11 VSSA 1f
RWDNT11 DNT11D DNT11 18
CWDNT11A DNT11D VSSA 1f
CWDNT11B DNT11 VSSA 1f
RWDPT12 DPT12D DPT12 18
CWDPT12A DPT12D VSSA 1f
CWDPT12B DPT12 VSSA 1f
RWDNT12 DNT12D DNT12 18
CWDNT12A DNT12D VSSA 1f
CWDNT12B DNT12 VSSA 1f
RWDPT13 DPT13D DPT13 18
CWDPT13A DPT13D VSSA 1f
CWDPT13B DPT13 VSSA 1f
RWDNT13 DNT13D DNT13 18
CWDNT13A DNT13D VSSA 1f
CWDNT13B DNT13 VSSA 1f
RWDPT14 DPT14D DPT14 18
CWDPT14A DPT14D VSSA 1f
CWDPT14B DPT14 VSSA 1f
RWDNT14 DNT14D DNT14 18
CWDNT14A DNT14D VSSA 1f
CWDNT14B DNT14 VSSA 1f
RWDPF0 DPF0D DPF0 18
CWDPF0A DPF0D VSSA 1f
CWDPF0B DPF0 VSSA 1f
RWDNF0 DNF0D DNF0 18
CWDNF0A DNF0D VSSA 1f
CWDNF0B DNF0 VSSA 1f
RWDPF1 DPF1D DPF1 18
CWDPF1A DPF1D VSSA 1f
CWDPF1B DPF1 VSSA 1f
RWDNF1 DNF1D DNF1 18
CWDNF1A DNF1D VSSA 1f
CWDNF1B DNF1 VSSA 1f
RWDPF2 DPF2D DPF2 18
CWDPF2A DPF2D VSSA 1f
CWDPF2B DPF2 VSSA 1f
RWDNF2 DNF2D DNF2 18
CWDNF2A DNF2D VSSA 1f
CWDNF2B DNF2 VSSA 1f
RWDPF3 DPF3D DPF3 18
CWDPF3A DPF3D VSSA 1f
CWDPF3B DPF3 VSSA 1f
RWDNF3 DNF3D DNF3 18
CWDNF3A DNF3D VSSA 1f
CWDNF3B DNF3 VSSA 1f
RWDPF4 DPF4D DPF4 18
CWDPF4A DPF4D VSSA 1f
CWDPF4B DPF4 VSSA 1f
RWDNF4 DNF4D DNF4 18
CWDNF4A DNF4D VSSA 1f
CWDNF4B DNF4 VSSA 1f
RWDPF5 DPF5D DPF5 18
CWDPF5A DPF5D VSSA 1f
CWDPF5B DPF5 VSSA 1f
RWDNF5 DNF5D DNF5 18
CWDNF5A DNF5D VSSA 1f
CWDNF5B DNF5 VSSA 1f
RWDPF6 DPF6D DPF6 18
CWDPF6A DPF6D VSSA 1f
CWDPF6B DPF6 VSSA 1f
RWDNF6 DNF6D DNF6 18
CWDNF6A DNF6D VSSA 1f
CWDNF6B DNF6 VSSA 1f

XCORE OUTP OUTN DPT0 DPT1 DPT2 DPT3 DPT4 DPT5 DPT6 DPT7 DPT8 DPT9 DPT10 DPT11 DPT12 DPT13 DPT14 DNT0 DNT1 DNT2 DNT3 DNT4 DNT5 DNT6 DNT7 DNT8 DNT9 DNT10 DNT11 DNT12 DNT13 DNT14 VBN VCASN VSSA msb_core
XFINE OUTP OUTN DPF0 DPF1 DPF2 DPF3 DPF4 DPF5 DPF6 DNF0 DNF1 DNF2 DNF3 DNF4 DNF5 DNF6 VBN VCASN VSSA fine_dac

* Load every fine switch gate up to the 6 um of an MSB switch with dummy gates,
* so all 22 drivers see the same load and switch at the same instant.
XLDPF0 VSSA DPF0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.58 l=0.15 as=1.62 ad=1.62 ps=11.74 pd=11.74 ; with the 0.42 um switch
XLDNF0 VSSA DNF0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.58 l=0.15 as=1.62 ad=1.62 ps=11.74 pd=11.74 ; with the 0.42 um switch
XLDPF1 VSSA DPF1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.58 l=0.15 as=1.62 ad=1.62 ps=11.74 pd=11.74 ; with the 0.42 um switch
XLDNF1 VSSA DNF1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.58 l=0.15 as=1.62 ad=1.62 ps=11.74 pd=11.74 ; with the 0.42 um switch
XLDPF2 VSSA DPF2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.58 l=0.15 as=1.62 ad=1.62 ps=11.74 pd=11.74 ; with the 0.42 um switch
XLDNF2 VSSA DNF2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.58 l=0.15 as=1.62 ad=1.62 ps=11.74 pd=11.74 ; with the 0.42 um switch
XLDPF3 VSSA DPF3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 as=1.52 ad=1.52 ps=11.08 pd=11.08 ; with the 0.75 um switch
XLDNF3 VSSA DNF3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 as=1.52 ad=1.52 ps=11.08 pd=11.08 ; with the 0.75 um switch
XLDPF4 VSSA DPF4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.3 ad=1.3 ps=9.58 pd=9.58 ; with the 1.50 um switch
XLDNF4 VSSA DNF4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.3 ad=1.3 ps=9.58 pd=9.58 ; with the 1.50 um switch
XLDPF5 VSSA DPF5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; with the 3.00 um switch
XLDNF5 VSSA DNF5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; with the 3.00 um switch

* estimated wire load
CWP OUTP VSSA 50f
CWN OUTN VSSA 50f

.ends array
