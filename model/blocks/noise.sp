comparator noise at top, estimate from .noise of the preamplifier and a latch input pair replica
* .options sparse keeps the default solver because KLU breaks .noise
.options sparse

vsupply vdd 0 {vdd}
vcm_source cm_in 0 0.55
rcm cm_in vcm 100
ibias_pre ibias_pre 0 5u
ibias_rep ibias_rep 0 5u

* preamplifier into its own load and the latch input, latch in reset
vpre_in inp_pre vcm dc 0 ac 1
xpre vdd 0 inp_pre vcm outp_pre outn_pre ibias_pre preamp
xlat vdd 0 outp_pre outn_pre 0 cmp_pre cmpn_pre latch

* latch input pair at the start of integration, as in the noise bench: gates at the preamplifier
* output level, drains on the 80 fF integration capacitors with a resistor set after the operating
* point to 0.45 V / (2 i_pair), so that the white-noise bandwidth equals that of the integration
xpre_bias vdd 0 vcm vcm gate_bias gate_bias_n ibias_rep preamp
vrep_in gate_p gate_bias dc 0 ac 1
xrep_tail rep_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrep_p drain_p gate_p rep_tail 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_n drain_n gate_bias rep_tail 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_cap_p drain_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xrep_cap_n drain_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
rint_p vdd drain_p 10k
rint_n vdd drain_n 10k

.control
set num_threads=1
save v(drain_p) v(drain_n) v(outp_pre) v(outn_pre) v(vdd)
op
let pair_current = (v(vdd) - v(drain_p)) / 10k
let r_int = 0.45 / (2 * pair_current)
set r_int = "$&r_int"
alter rint_p = $r_int
alter rint_n = $r_int

ac lin 1 1k 1k
let gain_pre = mag(v(outp_pre) - v(outn_pre))
let gain_rep = mag(v(drain_n) - v(drain_p))
set gain_pre = "$&gain_pre"
set gain_rep = "$&gain_rep"

* noise vectors are dropped under a save list
save all
noise v(outp_pre, outn_pre) vpre_in dec 20 1k 10g
let preamp_noise = onoise_total / $gain_pre
set preamp_noise = "$&preamp_noise"
noise v(drain_n, drain_p) vrep_in dec 20 1k 10g
let latch_noise = onoise_total / $gain_rep / $gain_pre
let comparator_noise = sqrt($preamp_noise^2 + latch_noise^2)
echo "preamp_noise_v = $preamp_noise"
echo "latch_noise_v = $&latch_noise"
echo "comparator_noise_v = $&comparator_noise"
.endc
.end
