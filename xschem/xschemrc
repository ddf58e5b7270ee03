source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set KAVIT_ROOT [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$KAVIT_ROOT/xschem

# SIZES
# Instances take W, L and nf from kavit/sizes.toml through tcleval(), so the
# schematic and the layout generator read the same numbers.
proc kavit_size {key} {
  global KAVIT_ROOT
  set file [open $KAVIT_ROOT/kavit/sizes.toml]
  set text [read $file]
  close $file
  foreach line [split $text \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^#\s]+)} $line -> name value] && $name eq $key} {
      return $value
    }
  }
  error "kavit_size: no key $key in $KAVIT_ROOT/kavit/sizes.toml"
}
