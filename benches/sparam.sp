* polethrow small-signal S-parameters

.include $ROOT/circuits/pt_core_wells.sp
.include $ROOT/build/layout/pt_assembly.sp

.param supply={vdd}
.param throw=0 fast=1

* views and board: the all-off state, the sweep's upper end, and the ground return and ANT pad
* The defaults are the specification's condition: an ideal ground and no pad at ANT.
.param alloff=0 fstop=2.5G lgnd=0 cpad=0

* select levels read by the control block
VTHROW throw_level 0 {throw}
VRANGE range_level 0 {fast}
VALLOFF alloff_level 0 {alloff}
VFSTOP fstop_level 0 {fstop}

* ground return shared by every shunt, from the macro's VSS to the board
LGND vss 0 {lgnd}

* pad capacitance at ANT, to the macro's VSS
CPAD ant vss {cpad}

* supply and reference current, decoupled at the macro
VDD vdd vss {supply}
IREF vdd iref 10u

* switch, bias and drivers
XDUT ant rf1 rf2 rf3 rf4 s1 s2 s3 s4 h1 h2 h3 h4 fast iref vdd vss pt_switch_sim

* driver inputs through 50 ohm, throw 1 selected, fast range
VS1 s1d vss {supply}
VS2 s2d vss 0
VS3 s3d vss 0
VS4 s4d vss 0
VH1 h1d vss 0
VH2 h2d vss {supply}
VH3 h3d vss {supply}
VH4 h4d vss {supply}
VF fastd vss {supply*fast}
RS1 s1d s1 50
RS2 s2d s2 50
RS3 s3d s3 50
RS4 s4d s4 50
RH1 h1d h1 50
RH2 h2d h2 50
RH3 h3d h3 50
RH4 h4d h4 50
RF fastd fast 50

* 50 ohm ports on the board, ANT is port 1
VP1 ant 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf1 0 dc 0 ac 1 portnum 2 z0 50
VP3 rf2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rf3 0 dc 0 ac 1 portnum 4 z0 50
VP5 rf4 0 dc 0 ac 1 portnum 5 z0 50

.control
set num_threads=1

* solve the operating point to 1e-6: at 1e-4 the floating gates and bodies settle within 0.002 dB
* of loss, and a ground inductor in the deck moves them by that much
option reltol=1e-6

* take the supply level, the states and the sweep
op
let level = v(vdd)-v(vss)
let selected = v(throw_level)
let stop = v(fstop_level)
let points = floor((stop - 0.1G) / 0.05G + 0.5) + 1
let alloff = v(alloff_level)
set supply = "$&level"
set stop = "$&stop"
set points = "$&points"
if selected > 0
  set throws = "$&selected"
else
  set throws = ( 1 2 3 4 )
end
if alloff > 0
  set throws = ( $throws 0 )
end

* set each state in turn: one throw selected, or every series arm off as RST_N holds them
foreach throw $throws
  foreach other 1 2 3 4
    alter vs{$other} dc = 0
    alter vh{$other} dc = $supply
  end
  if $throw = 0
    set name = off
  else
    alter vs{$throw} dc = $supply
    alter vh{$throw} dc = 0
    set name = sel{$throw}
  end
  sp lin $points 0.1G $stop

  * write the five-port touchstone, four pairs a line
  let count = length(frequency)
  let index = 0
  echo "! polethrow, state $name" > {$name}.s5p
  echo "! ports 1 ANT, 2 RF1, 3 RF2, 4 RF3, 5 RF4, 50 ohm" >> {$name}.s5p
  echo "# Hz S RI R 50" >> {$name}.s5p
  while index < count
    let hertz = real(frequency[index])
    echo -n "$&hertz" >> {$name}.s5p
    foreach row 1 2 3 4 5
      foreach column 1 2 3 4 5
        let re = real(S_{$row}_{$column}[index])
        let im = imag(S_{$row}_{$column}[index])
        echo -n " $&re $&im" >> {$name}.s5p
        if $column = 4
          echo "" >> {$name}.s5p
        end
      end
      echo "" >> {$name}.s5p
    end
    let index = index + 1
  end
end
.endc
.end
