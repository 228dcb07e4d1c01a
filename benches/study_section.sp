* study_section: excess phase, output resistance at n and p, saturation margins
* ==============================================================================
* study_section.sp  Study bench of the all-pass section
* ==============================================================================
* The trim search of trim_search.inc runs first. n and p are then driven
* together through capacitors raised to 1 F, so that the stage's differential input
* stays at zero and each source's current is the admittance of its node. A
* copy of R1 driven alike is subtracted at p. The saturation margins are
* taken over the last three periods of the tran bench's drive. The window is
* estimated from them: the reference level can fall by the least margin of
* the devices whose VDS shrinks as it falls (the NMOS cascodes at n and p,
* the shunt's copies among them, and the pair) and rise by the least of those
* whose VDS shrinks as it rises (the PMOS cascodes and the tail). The stage's
* PMOS cascode gates sit one shift diode below their own pair's tail, so the
* pair and its cascode move with the level, and their margins change by only
* 0.1 to 0.3 of a step in it, through the body effect. They are kept in the
* lists, which makes the window a lower bound whenever one of them holds the
* least margin. The bottom devices of the low-voltage cascodes keep a VDS
* that the reference level does not move.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0 ac 1 sin(0 20u 1meg)
* out into a load held at the section's reference level
vout    out 0 dc {ref*vdd}

* admittance probes
cforcen xdut.n fn 1e-18
vforcen fn 0 dc 0 ac 0
cforcep xdut.p fp 1e-18
vforcep fp 0 dc 0 ac 0
xr1copy vdd 0 pr rtrim0 rtrim1 rtrim2 rtrim3 allpass_r1
cforcer pr fr 1e-18
vforcer fr 0 dc 0 ac 0

.include trim_search.inc

.control

* excess phase of V(n)/I(in) over a single pole
.include pole.inc
let zn_deg = cph(v(xdut.n)) * 180 / pi
let zn_deg = zn_deg - zn_deg[0]
meas ac phase_n find zn_deg at=fpole
let excess_phase_deg = -45 - phase_n
echo "excess_phase_deg = $&excess_phase_deg"
destroy all

* admittances at n and p
alter cforcen c = 1
alter cforcep c = 1
alter cforcer c = 1
alter iin acmag = 0
alter vforcen acmag = 1
alter vforcep acmag = 1
alter vforcer acmag = 1
ac lin 1 1k 1k
let yn = -i(vforcen)
let yr = -i(vforcer)
let yp = -i(vforcep) - yr
let r1_ohm = 1 / real(yr)
let rout_n_kohm = 1 / real(yn) / 1e3
let rout_p_kohm = 1 / real(yp) / 1e3
let rout_n_over_r1 = rout_n_kohm * 1e3 / r1_ohm
let rout_p_over_r1 = rout_p_kohm * 1e3 / r1_ohm
echo "r1_ohm = $&r1_ohm"
echo "rout_n_kohm = $&rout_n_kohm"
echo "rout_p_kohm = $&rout_p_kohm"
echo "rout_n_over_r1 = $&rout_n_over_r1"
echo "rout_p_over_r1 = $&rout_p_over_r1"
set low_plot = $curplot
ac lin 1 10meg 10meg
let yp = -i(vforcep) + i(vforcer)
let cp_ff = imag(yp) / (2 * pi * 10e6) * 1e15
let p_pole_mhz = 1 / (2 * pi * {$low_plot}.r1_ohm * cp_ff * 1e-15) / 1e6
echo "cp_ff = $&cp_ff"
echo "p_pole_mhz = $&p_pole_mhz"

* stage's gm from p alone, into n held still, times R1 in parallel with Rp
alter vforcen acmag = 0
ac lin 1 1k 1k
let gm_us = mag(i(vforcen)) * 1e6
let r1_effective = {$low_plot}.r1_ohm * {$low_plot}.rout_p_kohm * 1e3 / ({$low_plot}.r1_ohm + {$low_plot}.rout_p_kohm * 1e3)
let gm_r1_effective = gm_us * 1e-6 * r1_effective
echo "stage_gm_us = $&gm_us"
echo "gm_r1_effective = $&gm_r1_effective"
destroy all

* saturation margins at the full swing, with the probes taken off
alter cforcen c = 1e-18
alter cforcep c = 1e-18
alter cforcer c = 1e-18
set falling = ( xta.xmiroutcz.msky130_fd_pr__nfet_01v8_lvt xconv.xoutncn.msky130_fd_pr__nfet_01v8_lvt xconv.xoutncp.msky130_fd_pr__nfet_01v8_lvt xconv.xshuntcn.msky130_fd_pr__nfet_01v8_lvt xconv.xshuntcp.msky130_fd_pr__nfet_01v8_lvt xta.xpairz1.xa1.msky130_fd_pr__pfet_01v8_lvt xta.xpairz1.xb1.msky130_fd_pr__pfet_01v8_lvt )
set rising = ( xta.xcasbz.msky130_fd_pr__pfet_01v8_lvt xta.xtailz.msky130_fd_pr__pfet_01v8_lvt xconv.xoutpcn.msky130_fd_pr__pfet_01v8_lvt xconv.xoutpcp.msky130_fd_pr__pfet_01v8_lvt )
set fixed = ( xta.xmiroutz.msky130_fd_pr__nfet_01v8_lvt xconv.xoutnn.msky130_fd_pr__nfet_01v8_lvt xconv.xoutnp.msky130_fd_pr__nfet_01v8_lvt xconv.xshuntn.msky130_fd_pr__nfet_01v8_lvt xconv.xshuntp.msky130_fd_pr__nfet_01v8_lvt xconv.xoutpn.msky130_fd_pr__pfet_01v8_lvt xconv.xoutpp.msky130_fd_pr__pfet_01v8_lvt )
foreach leaf $falling $rising $fixed
  save @m.xdut.{$leaf}[vds] @m.xdut.{$leaf}[vdsat]
end
tran 1n 4u 0 1n
let falling_mv = 1e30
foreach leaf $falling
  let margin = abs(@m.xdut.{$leaf}[vds]) - abs(@m.xdut.{$leaf}[vdsat])
  meas tran least min margin from=1u to=4u
  let least_mv = least * 1e3
  echo "saturation: falling $leaf margin_mv $&least_mv"
  if least_mv lt falling_mv
    let falling_mv = least_mv
  end
end
let rising_mv = 1e30
foreach leaf $rising
  let margin = abs(@m.xdut.{$leaf}[vds]) - abs(@m.xdut.{$leaf}[vdsat])
  meas tran least min margin from=1u to=4u
  let least_mv = least * 1e3
  echo "saturation: rising $leaf margin_mv $&least_mv"
  if least_mv lt rising_mv
    let rising_mv = least_mv
  end
end
let fixed_mv = 1e30
foreach leaf $fixed
  let margin = abs(@m.xdut.{$leaf}[vds]) - abs(@m.xdut.{$leaf}[vdsat])
  meas tran least min margin from=1u to=4u
  let least_mv = least * 1e3
  echo "saturation: fixed $leaf margin_mv $&least_mv"
  if least_mv lt fixed_mv
    let fixed_mv = least_mv
  end
end
let window_mv = falling_mv + rising_mv
echo "window_low_mv = $&falling_mv"
echo "window_high_mv = $&rising_mv"
echo "window_mv = $&window_mv"
echo "fixed_margin_mv = $&fixed_mv"
.endc
.end
