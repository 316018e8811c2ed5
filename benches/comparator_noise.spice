* preamplifier into its own load and the latch input, latch in reset
ibias_pre ibias_pre 0 5u
vpre_in inp_pre vcm dc 0 ac 1
xpre vdd 0 inp_pre vcm outp_pre outn_pre ibias_pre 0 preamp_wells
xlat vdd 0 outp_pre outn_pre 0 cmp_pre cmpn_pre latch_wells

* latch input pair replica at the start of integration
* tail, pair and integration capacitors as in cells/latch.spice, with the tail on. the gates sit at the
* preamplifier output level, from a copy whose noise is common mode here.
ibias_rep ibias_rep 0 5u
xpre_bias vdd 0 vcm vcm gate_bias gate_bias_n ibias_rep 0 preamp_wells
vrep_in gate_p gate_bias dc 0 ac 1
xrep_tail rep_tail 0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_p drain_p gate_p rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrep_n drain_n gate_bias rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrep_cap_p drain_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrep_cap_n drain_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rint_p drain_p 0 10k
rint_n drain_n 0 10k

* the drain resistors are set after the operating point to 0.45 V / (2 i_pair). r c is then half the
* integration time c * 0.45 V / i_pair, so the white-noise bandwidth equals that of the integration
* window. the drains rise from vss and regeneration starts nearer 0.7 V, so 0.45 V overstates the
* latch's noise. this section runs before the control section of the deck that includes the file.
.control
op
let pair_current = v(drain_p) / 10k
let r_int = 0.45 / (2 * pair_current)
set r_int = "$&r_int"
alter rint_p = $r_int
alter rint_n = $r_int
.endc
