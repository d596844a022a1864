# Macro pin map from the LEF

set macro_lef $::env(PINS_LEF)

# Read the kit's technology, then the macro
read_lef $::env(PINS_TECH_LEF)
read_lef $macro_lef
set master [[ord::get_db] findMaster polethrow]
if {$master eq "NULL"} {
  error "no macro polethrow in $macro_lef"
}

# Check the outline, which the reader accepts when SIZE is missing
set dbu [[$master getLib] getDbUnitsPerMicron]
set width [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
if {$width <= 0 || $height <= 0} {
  error "polethrow in $macro_lef has no SIZE"
}
if {[$master getOrigin] ne "0 0"} {
  error "polethrow in $macro_lef has ORIGIN [$master getOrigin], the pin map needs 0 0"
}
puts "pins: polethrow [format %.3f $width] by [format %.3f $height] um"

# List each pin's direction, use and shapes
# A shape on a layer that the technology lacks is dropped by the reader with a warning alone,
# so a pin left without shapes fails here.
proc um {value} {
  global dbu
  return [format %.3f [expr {$value / double($dbu)}]]
}
set rows {}
foreach mterm [$master getMTerms] {
  set name [$mterm getName]
  set direction [$mterm getIoType]
  set use [$mterm getSigType]
  puts "pins: pin $name $direction $use"
  set port 0
  set shapes 0
  foreach mpin [$mterm getMPins] {
    incr port
    foreach box [$mpin getGeometry] {
      if {[$box isVia]} {
        error "pin $name has a via in its port, which the pin map does not place"
      }
      set layer [[$box getTechLayer] getName]
      set x [um [expr {([$box xMin] + [$box xMax]) / 2.0}]]
      set y [um [expr {([$box yMin] + [$box yMax]) / 2.0}]]
      set shape_width [um [expr {[$box xMax] - [$box xMin]}]]
      set shape_height [um [expr {[$box yMax] - [$box yMin]}]]
      puts "pins: shape $name $port $layer $x $y $shape_width $shape_height"
      lappend rows [join [list $name $direction $use $port $layer $x $y $shape_width $shape_height] ,]
      incr shapes
    }
  }
  if {$shapes == 0} {
    error "pin $name has no shape in $macro_lef"
  }
}

# Write the pin map
if {[info exists ::env(PINS_CSV)]} {
  set file [open $::env(PINS_CSV) w]
  puts $file "pin,direction,use,port,layer,x_um,y_um,width_um,height_um"
  puts $file [join $rows \n]
  close $file
  puts "pins: wrote $::env(PINS_CSV)"
}
