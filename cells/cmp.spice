* Test channel comparator

.subckt cmp INP INN CLK EN AZ OUT VDD_LV VSS

* bias, on only while EN is high
XMB pbias pbias VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror reference, a quarter of the tail
XMR pbias EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 5 uA at tt, same kind as the loads so the load drop follows it; at 2.5 uA (16 um) pbias took 110 ns to settle after EN at ss_hot, longer than the first AZ
XMU pbias EN VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds every mirror off while EN is low
XMV vb pbias VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, so vb recharges c1 and c2 (0.55 pF from 0.35 V after power-up) within the first AZ
XMD vb vb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vb 0.4 to 0.6 V below VDD_LV, so c1 and c2, which swing by up to the load drop while TAP is held at ground, stay below VDD_LV and XW1, XW2 stay off; at 4 um vb sat 0.2 V below VDD_LV and c1 leaked through XW1 (-2.8 % doubled trip at ff_hot); at 1.68 um the latch inputs rested at 0.83 V and took 13 ns at ss_cold

* auto-zero phases
* The stored offset is taken when AZ falls, so the preamplifier inputs swap
* only after the storage switches have opened: azd lags AZ by about 0.5 ns.
XZ1P azb AZ VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the storage switches
XZ1N azb AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS
XZ2P azd azb VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, sets the swap delay
XZ2N azd azb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, sets the swap delay
XZ3P azdb azd VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the input switches
XZ3N azdb azd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS

* input switches
* Every switch on the two inputs changes state while both inputs are still
* held by the divider resets, so their charge never reaches a floating node.
XSP g1 azdb INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least load on TAP; low threshold, as a standard NMOS passing the doubled screen's 0.65 V from 1.62 V at ss_cold barely conducts
XSA g1 azd INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ puts both gates on INN during AZ
XSN g2 VDD_LV INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on, matches XSP; a standard one left g2 20 mV above INN 30 ns after the tail's kick at ss_cold
XSD g2 azd INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XSA

* preamplifier
* The pair's n-well is at VDD_LV, not at the tail, so a side that is cut off
* does not carry the tail's movement onto its floating input. The body effect
* also lifts the tail and leaves headroom for the load drop near 0 V inputs.
* That headroom (0.45 V above a 0 V input at ff_hot) caps the gain at 2 to 4.
* The pair is kept small because the charge its gates give up between reset and
* trip lands on TAP and REFS: at W = 16 um it moved the trip by 12 mV at ff_hot.
XMT tail pbias VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA at tt, low saturation voltage for 0.66 V inputs at 1.62 V; with the loads halved it settles twice as fast as at 10 uA
XM1 d1 g1 tail VDD_LV sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, as its gate charge shifts the trip; 12 mV pair sigma, stored
XM2 d2 g2 tail VDD_LV sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1
XL1 d1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ triode load, 0.25 to 0.45 V drop over the corners; at 5.2 um the output took 5.6 ns to settle at ss_hot, too slow for a supply level that crosses 0.95 VDD 6 ns before its strobe
XL2 d2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XL1

* offset storage
XC1 c1 d1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, about the latch input's gate; 0.24 pF settled too slowly behind the loads
XC2 c2 d2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches XC1
XW1 c1 azb vb VDD_LV sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold: a standard PMOS passing vb (1.0 V) at ss_cold barely conducts and left c1, c2 100 mV apart after AZ
XW2 c2 azb vb VDD_LV sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XW1

* clock buffer
XKP clkb CLK VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage
XKN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XKP2 clki clkb VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives tail and four precharge gates; no wider, as it leaks while CLK is low
XKN2 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ half the PMOS

* StrongARM latch
* Higher c1 discharges o1 first, so INP above INN leaves o2 low.
XLT lt clki VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
XI1 x1 c1 lt VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2, 1.2 mV pair sigma before the preamplifier gain; the latch's offset dominates what storage leaves
XI2 x2 c2 lt VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XI1
XN1 o1 o2 x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regenerates, 2 um2 for matching, sized to the wider input pair
XN2 o2 o1 x2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XN1
XP1 o1 o2 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regenerates, 2 um2 for matching, sized to the wider input pair
XP2 o2 o1 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XP1

* precharge
XR1 o1 clki VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ both outputs high, so the SR latch holds
XR2 o2 clki VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XR1
XR3 x1 clki VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears the pair's drain
XR4 x2 clki VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XR3

* read the outputs
* Both outputs fall together before the latch splits them, so the readers
* switch low. They also give o1 and o2 equal loads whatever the SR state,
* which otherwise favours a repeat of the last decision.
XA1P a1 o1 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up sets a low threshold
XA1N a1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XA2P a2 o2 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XA1P
XA2N a2 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XA1N

* SR latch, set by a2
XS1 s1 a1 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NOR, narrow for leakage
XS2 q qb s1 VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NOR, narrow for leakage
XS3 q a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down
XS4 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down
XS5 s2 a2 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NOR, narrow for leakage
XS6 qb q s2 VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NOR, narrow for leakage
XS7 qb a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down
XS8 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down

* clear the SR latch while EN is low
* Both NOR halves power up balanced and, at 70 C, stay there for microseconds
* with the output buffer conducting; clearing q gives CMP_OUT low in imaging.
XEP enb EN VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XQR q enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears q; off whenever the comparator is enabled

* output buffer
XBP OUT qb VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF of wire and sequencer input
XBN OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

.ends cmp
