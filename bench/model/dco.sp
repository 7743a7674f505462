* doorpulse model, DCO block run
.include @header@
.include @netlist@
.include @root@/spice/dco.spice

.param ccode=0 fcode=0 supply_step=0

* supply through 0.5 ohm with the core decoupling, stepped 0.5 ns before EN for the pushing
Vsupply vsupply 0 pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd + supply_step})
Rsupply vsupply vdd 0.5
Xdecap vdd 0 decap

* enable edges at 1 ns through bench inverters, slow branch 150 ps late
Vfast fastin 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
Vfastb fastbin 0 pwl(0 0 1n 0 1.04n {vdd})
Vslow slowin 0 pwl(0 {vdd} 1.15n {vdd} 1.19n 0)
Vslowb slowbin 0 pwl(0 0 1.15n 0 1.19n {vdd})
XPf en_fast fastin vsupply vsupply sg13_lv_pmos w=48u l=0.13u ng=12
XNf en_fast fastin 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
XPfb en_fast_b fastbin vsupply vsupply sg13_lv_pmos w=48u l=0.13u ng=12
XNfb en_fast_b fastbin 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
XPs en_slow slowin vsupply vsupply sg13_lv_pmos w=8u l=0.13u ng=2
XNs en_slow slowin 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XPsb en_slow_b slowbin vsupply vsupply sg13_lv_pmos w=8u l=0.13u ng=2
XNsb en_slow_b slowbin 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

@coarse_codes@
@fine_codes@
Iref 0 iref 1u
Xdco vdd 0 en_fast en_fast_b en_slow en_slow_b iref c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7
+ ph1 ph2 ph3 dco

* predriver with MASK and EN high as the phases' load, slice gates and window loaded
Xpredriver ph1 ph2 ph3 vdd vdd g1 g2 g3 win vdd 0 predriver
Cg1 g1 0 0.2p
Cg2 g2 0 0.2p
Cg3 g3 0 0.2p
Cwin win 0 0.3p
Cmask1 ph1 0 10f
Cmask2 ph2 0 10f
Cmask3 ph3 0 10f

.option method=gear reltol=1e-4
.save v(ph1) v(g1) v(en_fast) v(vdd)

.control
set num_threads=1

* settled ring period and the first period's excess, on a grid of codes
let failed = 0
foreach coarse @coarse_list@
  foreach fine @fine_list@
    alterparam ccode=$coarse
    alterparam fcode=$fine
    alterparam supply_step=0
    reset
    tran 5p 7n 0 20p
    let half = v(vdd)[0] / 2
    let enable_edge = -1
    let first_rise = -1
    let second_rise = -1
    let fourth_rise = -1
    let gate_rise = -1
    meas tran enable_edge when v(en_fast)=$&half rise=1
    meas tran first_rise when v(ph1)=$&half rise=1
    meas tran second_rise when v(ph1)=$&half rise=2
    meas tran fourth_rise when v(ph1)=$&half rise=4
    meas tran gate_rise when v(g1)=$&half rise=1
    if enable_edge > 0 and first_rise > enable_edge and second_rise > first_rise and fourth_rise > second_rise and gate_rise > enable_edge
      let period = (fourth_rise - second_rise) / 2
      let excess = second_rise - first_rise - period
      let start = gate_rise - enable_edge
      echo "ring coarse $coarse fine $fine period_s $&period first_s $&excess start_s $&start"
    else
      echo "ring coarse $coarse fine $fine failed"
      let failed = failed + 1
    end
    destroy all
  end
end

* carrier against a 30 mV supply step on the middle code
foreach step 0 0.03
  alterparam ccode=@push_coarse@
  alterparam fcode=@push_fine@
  alterparam supply_step=$step
  reset
  tran 5p 7n 0 20p
  let half = v(vdd)[0] / 2
  let second_rise = -1
  let fourth_rise = -1
  meas tran second_rise when v(ph1)=$&half rise=2
  meas tran fourth_rise when v(ph1)=$&half rise=4
  meas tran supply_level avg v(vdd) from=$&second_rise to=$&fourth_rise
  if second_rise > 0 and fourth_rise > second_rise
    let period = (fourth_rise - second_rise) / 2
    echo "push step $step period_s $&period supply_v $&supply_level"
  else
    echo "push step $step failed"
    let failed = failed + 1
  end
  destroy all
end
echo "dco failed_runs $&failed"
.endc
.end
