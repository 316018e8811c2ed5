* preamplifier into its own load and the latch input, latch in reset
ibias_pre ibias_pre 0 5u
vpre_in inp_pre vcm dc 0 ac 1
xpre vdd 0 inp_pre vcm outp_pre outn_pre ibias_pre preamp
xlat vdd 0 outp_pre outn_pre 0 cmp_pre cmpn_pre latch

* latch input pair replica at the start of integration
* tail, pair and integration capacitors as in cells/latch.spice. the gates sit at the preamplifier
* output level, from a copy whose noise is common mode here.
ibias_rep ibias_rep 0 5u
xpre_bias vdd 0 vcm vcm gate_bias gate_bias_n ibias_rep preamp
vrep_in gate_p gate_bias dc 0 ac 1
xrep_tail rep_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrep_p drain_p gate_p rep_tail 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_n drain_n gate_bias rep_tail 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_cap_p drain_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xrep_cap_n drain_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
rint_p vdd drain_p 10k
rint_n vdd drain_n 10k

* the drain resistors are set after the operating point to 0.45 V / (2 i_pair). r c is then half the
* integration time c * 0.45 V / i_pair, so the white-noise bandwidth equals that of the integration
* window. this section runs before the control section of the deck that includes the file.
.control
op
let pair_current = (v(vdd) - v(drain_p)) / 10k
let r_int = 0.45 / (2 * pair_current)
set r_int = "$&r_int"
alter rint_p = $r_int
alter rint_n = $r_int
.endc
