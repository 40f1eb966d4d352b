* ------------------------------------------------------------
* pfd.spice    tri-state phase detector with event latch
* ------------------------------------------------------------

.subckt pfd REF OSC ARM UP DN EVT VDD VSS

* ------------------------------------------------------------
* REF side
* ------------------------------------------------------------
* input buffer
Xref_in1_n  ref_clock_n  REF          VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88    $ small, light load on the pin
Xref_in1_p  ref_clock_n  REF          VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ small, light load on the pin
Xref_in2_n  ref_clock    ref_clock_n  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ drives the clock gates of one flip-flop
Xref_in2_p  ref_clock    ref_clock_n  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2.6   l=0.15  ad=0.754   as=0.754   pd=5.78  ps=5.78    $ drives the clock gates of one flip-flop

* master latch
Xref_m_rn  ref_master    reset         VSS           VSS  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ clears the master well inside the reset pulse
Xref_m_cn  ref_master    ref_clock     ref_master_a  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xref_m_hn  ref_master_a  ref_master_n  VSS           VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xref_m_rp  ref_master_b  reset         VDD           VDD  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ sets the master while the clock is low, untimed
Xref_m_cp  ref_master    ref_clock     ref_master_b  VDD  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ sets the master while the clock is low, untimed
Xref_m_hp  ref_master    ref_master_n  ref_master_b  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xref_mi_n  ref_master_n  ref_master    VSS           VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xref_mi_p  ref_master_n  ref_master    VDD           VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum

* slave latch, state node low while Q is high
Xref_s_rp  ref_state    reset_n     VDD          VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58    $ state rise is one of the three reset loop delays
Xref_s_hp  ref_state_b  ref_q       VDD          VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xref_s_cp  ref_state    ref_clock   ref_state_b  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xref_s_mp  ref_state    ref_master  ref_state_b  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xref_s_rn  ref_state    reset_n     ref_state_a  VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58     $ three-high stack, wide for a fast clock edge
Xref_s_cn  ref_state_a  ref_clock   ref_state_c  VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58     $ three-high stack, wide for a fast clock edge
Xref_s_mn  ref_state_c  ref_master  VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58     $ three-high stack, wide for a fast clock edge
Xref_s_hn  ref_state_a  ref_q       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xref_q_n   ref_q        ref_state   VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58     $ Q fall releases the reset
Xref_q_p   ref_q        ref_state   VDD          VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58    $ Q rise drives the reset gate and the event gate

* output driver
* Driven from the state node rather than Q. At zero gap ref_q carries the Miller step
* of the reset gate, which would shorten the shortest pulses.
Xref_d1_n  ref_drive_1  ref_state    VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58        $ settles inside the shortest pulse
Xref_d1_p  ref_drive_1  ref_state    VDD  VDD  sky130_fd_pr__pfet_01v8  w=6.5  l=0.15  ad=1.885  as=1.885  pd=13.58  ps=13.58       $ settles inside the shortest pulse
Xref_d2_n  ref_drive_2  ref_drive_1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58       $ fan-out of about three
Xref_d2_p  ref_drive_2  ref_drive_1  VDD  VDD  sky130_fd_pr__pfet_01v8  w=13   l=0.15  ad=3.77   as=3.77   pd=26.58  ps=26.58       $ fan-out of about three
Xref_d3_n  UP           ref_drive_2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=3.1  l=0.15  ad=0.899  as=0.899  pd=6.78   ps=6.78   m=4  $ 60 ps edges into 150 fF
Xref_d3_p  UP           ref_drive_2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  m=4  $ 60 ps edges into 150 fF

* ------------------------------------------------------------
* OSC side
* ------------------------------------------------------------
* input buffer
Xosc_in1_n  osc_clock_n  OSC          VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88    $ small, light load on the pin
Xosc_in1_p  osc_clock_n  OSC          VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ small, light load on the pin
Xosc_in2_n  osc_clock    osc_clock_n  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ drives the clock gates of one flip-flop
Xosc_in2_p  osc_clock    osc_clock_n  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2.6   l=0.15  ad=0.754   as=0.754   pd=5.78  ps=5.78    $ drives the clock gates of one flip-flop

* master latch
Xosc_m_rn  osc_master    reset         VSS           VSS  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ clears the master well inside the reset pulse
Xosc_m_cn  osc_master    osc_clock     osc_master_a  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xosc_m_hn  osc_master_a  osc_master_n  VSS           VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xosc_m_rp  osc_master_b  reset         VDD           VDD  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ sets the master while the clock is low, untimed
Xosc_m_cp  osc_master    osc_clock     osc_master_b  VDD  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18    $ sets the master while the clock is low, untimed
Xosc_m_hp  osc_master    osc_master_n  osc_master_b  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xosc_mi_n  osc_master_n  osc_master    VSS           VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum
Xosc_mi_p  osc_master_n  osc_master    VDD           VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ keeper, minimum

* slave latch, state node low while Q is high
Xosc_s_rp  osc_state    reset_n     VDD          VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58    $ state rise is one of the three reset loop delays
Xosc_s_hp  osc_state_b  osc_q       VDD          VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xosc_s_cp  osc_state    osc_clock   osc_state_b  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xosc_s_mp  osc_state    osc_master  osc_state_b  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xosc_s_rn  osc_state    reset_n     osc_state_a  VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58     $ three-high stack, wide for a fast clock edge
Xosc_s_cn  osc_state_a  osc_clock   osc_state_c  VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58     $ three-high stack, wide for a fast clock edge
Xosc_s_mn  osc_state_c  osc_master  VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58     $ three-high stack, wide for a fast clock edge
Xosc_s_hn  osc_state_a  osc_q       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, minimum
Xosc_q_n   osc_q        osc_state   VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58     $ Q fall releases the reset
Xosc_q_p   osc_q        osc_state   VDD          VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58    $ Q rise drives the reset gate and the event gate

* output driver
Xosc_d1_n  osc_drive_1  osc_state    VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58        $ settles inside the shortest pulse
Xosc_d1_p  osc_drive_1  osc_state    VDD  VDD  sky130_fd_pr__pfet_01v8  w=6.5  l=0.15  ad=1.885  as=1.885  pd=13.58  ps=13.58       $ settles inside the shortest pulse
Xosc_d2_n  osc_drive_2  osc_drive_1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58       $ fan-out of about three
Xosc_d2_p  osc_drive_2  osc_drive_1  VDD  VDD  sky130_fd_pr__pfet_01v8  w=13   l=0.15  ad=3.77   as=3.77   pd=26.58  ps=26.58       $ fan-out of about three
Xosc_d3_n  DN           osc_drive_2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=3.1  l=0.15  ad=0.899  as=0.899  pd=6.78   ps=6.78   m=4  $ 60 ps edges into 150 fF
Xosc_d3_p  DN           osc_drive_2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  m=4  $ 60 ps edges into 150 fF

* ------------------------------------------------------------
* reset and event latch
* ------------------------------------------------------------
* reset gate, held by ARM
* The Q pair is low-Vt because the reset loop has to stay under 150 ps at ss_cold.
* reset is a buffered copy for the masters. The master must be clear before reset_n
* rises again, so its path is sized for a full gate delay of margin at ss_cold.
Xarm_n      arm_n    ARM      VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ untimed, minimum
Xarm_p      arm_n    ARM      VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ untimed, minimum
Xreset_qn1  reset_n  ref_q    reset_a  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58    $ fall of reset_n, in the reset loop
Xreset_qn2  reset_a  osc_q    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58    $ fall of reset_n, in the reset loop
Xreset_an   reset_n  arm_n    VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ holds reset while ARM is low, untimed
Xreset_qp1  reset_b  ref_q    VDD      VDD  sky130_fd_pr__pfet_01v8      w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58     $ release of the reset, untimed
Xreset_qp2  reset_b  osc_q    VDD      VDD  sky130_fd_pr__pfet_01v8      w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58     $ release of the reset, untimed
Xreset_ap   reset_n  arm_n    reset_b  VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58     $ in series with the Q pair
Xreset_in   reset    reset_n  VSS      VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18   ps=3.18     $ clears both masters before reset_n rises
Xreset_ip   reset    reset_n  VDD      VDD  sky130_fd_pr__pfet_01v8      w=2.6   l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78     $ clears both masters before reset_n rises

* event latch
Xset_n1    set_n    ref_q    set_a    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ small, light load on Q
Xset_n2    set_a    osc_q    VSS      VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ small, light load on Q
Xset_p1    set_n    ref_q    VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88    $ small, light load on Q
Xset_p2    set_n    osc_q    VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88    $ small, light load on Q
Xevent_n1  event    set_n    event_a  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ clear path, untimed
Xevent_n2  event_a  event_n  VSS      VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ clear path, untimed
Xevent_p1  event    set_n    VDD      VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ event rise is in the EVT delay
Xevent_p2  event    event_n  VDD      VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ event rise is in the EVT delay
Xclear_n1  event_n  ARM      clear_a  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ locks the latch inside the set pulse
Xclear_n2  clear_a  event    VSS      VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ locks the latch inside the set pulse
Xclear_p1  event_n  ARM      VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88    $ clear path, untimed
Xclear_p2  event_n  event    VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88    $ clear path, untimed
Xevt_n     EVT      event_n  VSS      VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58    $ drives 5 fF to the logic
Xevt_p     EVT      event_n  VDD      VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58    $ drives 5 fF to the logic

* dummy load on DN
Xdn_load  VSS  DN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5.8  l=1  ad=1.682  as=1.682  pd=12.18  ps=12.18  m=4  $ about 150 fF over the swing, as the UP load

* estimated wire loads
Cwire_ref_clock  ref_clock  VSS  2f
Cwire_osc_clock  osc_clock  VSS  2f
Cwire_ref_state  ref_state  VSS  2f
Cwire_osc_state  osc_state  VSS  2f
Cwire_ref_q      ref_q      VSS  3f
Cwire_osc_q      osc_q      VSS  3f
Cwire_reset_n    reset_n    VSS  5f
Cwire_reset      reset      VSS  3f
Cwire_set_n      set_n      VSS  1f
Cwire_event_n    event_n    VSS  1f

.ends pfd
