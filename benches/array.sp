array: far-end DC steps of unit_array alone, replica held at its nominal on-resistance

* SUPPLIES AND LINE
vdd vdd 0 {vdd}
vterm term 0 {vterm}
rterm term far 50
.include ../netlist/awg42.sp
xcable pad far 0 awg42

* RAIL AND REPLICA
* vreg is set by the search below. The replica's drain is held at 0.7 V and its Kelvin
* source is sensed at ground.
vvreg vreg 0 0.75
vrep rep 0 0.7
vrepsense rep_source 0 0

* ARRAY
* dummy gates held low, since they carry no DC current
xarray pad
+ gm0 gm1 gm2 gm3 gm5 gm6 gm7 gm8 gm9
+ gt1_0 gt1_1 gt1_2 gt1_3 gt1_5 gt1_6 gt1_7 gt1_8 gt1_9
+ gt2_0 gt2_1 gt2_2 gt2_3 gt2_5 gt2_6 gt2_7 gt2_8 gt2_9
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vreg rep rep_source 0 unit_array

* GATE DRIVERS
.subckt bench_inverter in out rail vss
xp out in rail rail sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

xmain0 am0 gm0 vreg 0 bench_inverter
xmain1 am1 gm1 vreg 0 bench_inverter
xmain2 am2 gm2 vreg 0 bench_inverter
xmain3 am3 gm3 vreg 0 bench_inverter
xmain5 am5 gm5 vreg 0 bench_inverter
xmain6 am6 gm6 vreg 0 bench_inverter
xmain7 am7 gm7 vreg 0 bench_inverter
xmain8 am8 gm8 vreg 0 bench_inverter
xmain9 am9 gm9 vreg 0 bench_inverter
xtap1_0 at0 gt1_0 vreg 0 bench_inverter
xtap1_1 at1 gt1_1 vreg 0 bench_inverter
xtap1_2 at2 gt1_2 vreg 0 bench_inverter
xtap1_3 at3 gt1_3 vreg 0 bench_inverter
xtap1_5 at5 gt1_5 vreg 0 bench_inverter
xtap1_6 at6 gt1_6 vreg 0 bench_inverter
xtap1_7 at7 gt1_7 vreg 0 bench_inverter
xtap1_8 at8 gt1_8 vreg 0 bench_inverter
xtap1_9 at9 gt1_9 vreg 0 bench_inverter
xtap2_0 at0 gt2_0 vreg 0 bench_inverter
xtap2_1 at1 gt2_1 vreg 0 bench_inverter
xtap2_2 at2 gt2_2 vreg 0 bench_inverter
xtap2_3 at3 gt2_3 vreg 0 bench_inverter
xtap2_5 at5 gt2_5 vreg 0 bench_inverter
xtap2_6 at6 gt2_6 vreg 0 bench_inverter
xtap2_7 at7 gt2_7 vreg 0 bench_inverter
xtap2_8 at8 gt2_8 vreg 0 bench_inverter
xtap2_9 at9 gt2_9 vreg 0 bench_inverter

* CODE INPUTS
* An input at vdd holds its group off. tap1 and tap2 of a group share an input
* because a steady symbol sets both to the same masked complement.
vam0 am0 0 0
vam1 am1 0 0
vam2 am2 0 0
vam3 am3 0 0
vam4 am4 0 0
vam5 am5 0 0
vam6 am6 0 0
vam7 am7 0 0
vam8 am8 0 0
vam9 am9 0 0
vat0 at0 0 0
vat1 at1 0 0
vat2 at2 0 0
vat3 at3 0 0
vat4 at4 0 0
vat5 at5 0 0
vat6 at6 0 0
vat7 at7 0 0
vat8 at8 0 0
vat9 at9 0 0

.control
set num_threads=1
* A failed op must stop the run, so the transient fallback is switched off.
optran 1 1 1 0 10u 0

* SUPPLY
* ok falls back to the const plot, where it is 0, whenever an analysis left no vectors
let ok = 0
op
let ok = v(vdd) * 0 + 1
if ok = 0
  echo array: the supply operating point failed
  quit 1
end
let vddnow = v(vdd)
set high = $&vddnow
* replica units
let target = 50e-6 * 3
set target = $&target

* REPLICA SEARCH
* Bisection on vreg until the replica sinks 50 uA a unit at 0.7 V. The replica's current
* does not depend on the code, because its source is its own. Values that outlive
* 'destroy all' are kept in variables.
set lower = 0.3
set upper = $high
repeat 30
  let middle = ($lower + $upper) / 2
  set middle = $&middle
  alter vvreg dc = $middle
  destroy all
  op
  let ok = v(vdd) * 0 + 1
  if ok = 0
    echo array: operating point failed in the replica search at vreg = $middle
    quit 1
  end
  let sunk = -i(vrep)
  if sunk < $target
    set lower = $middle
  else
    set upper = $middle
  end
end
let rail = ($lower + $upper) / 2
set rail = $&rail
alter vvreg dc = $rail
echo vreg = $rail

* CODES
* groups lists the main groups on at each level, and taps run below mask
set mode = "2b"
set mask = 5
set nominal = 0.05
set groups = ( 0 1 3 5 )
set overall = 0
set pass = 1
while $pass <= 2
  set level = 0
  set worst = 0
  foreach on $groups
    foreach k 0 1 2 3 4 5 6 7 8 9
      if $k < $on
        alter vam$k dc = 0
        alter vat$k dc = $high
      else
        alter vam$k dc = $high
        if $k < $mask
          alter vat$k dc = 0
        else
          alter vat$k dc = $high
        end
      end
    end
    destroy all
    op
    let ok = v(far) * 0 + 1
    if ok = 0
      echo array: operating point failed at level_{$mode}_$level
      quit 1
    end
    let far = v(far)
    echo level_{$mode}_$level = $&far
    if $level > 0
      let error = abs($previous - far - $nominal) / $nominal * 100
      if error > $worst
        set worst = $&error
      end
    end
    set previous = $&far
    let level = $level + 1
    set level = $&level
  end
  echo step_error_{$mode}_pct = $worst
  let worst = $worst
  if worst > $overall
    set overall = $worst
  end
  set mode = "3b"
  set mask = 10
  set nominal = 0.07
  set groups = ( 0 2 4 6 7 8 9 10 )
  let pass = $pass + 1
  set pass = $&pass
end
echo step_error_pct = $overall

* REPLICA AT THE LAST CODE
let replica = -i(vrep) * 1e6
echo replica_ua = $&replica
.endc

.end
