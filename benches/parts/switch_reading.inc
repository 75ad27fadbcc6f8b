* ============================================================================
* switch_reading.inc : one recorded operating point of switches_ron
* ============================================================================

* Takes state, the record's tag, and pin, the node that the measured plates
* should reach. The record holds the pin's voltage and current, then the
* voltages and then the currents of the plates BU1 to BR, TOP and REF, each
* current as ngspice gives it (into the source's positive node).
*
* The readings are made, or zeroed, in the constants plot before the
* operating point, and every plot is destroyed after it. A failed operating
* point then leaves no vector to read, and its record holds the zero
* currents, which the post script rejects.
let pin_volts   = 0
let pin_current = 0
let volts       = vector(13) * 0
let currents    = vector(13) * 0

op

let k = 0
foreach plate bu1 bu2 bu3 bu4 bu5 bu6 bu7 bb4 bb2 bb1 br top ref
  let volts[k]    = v($plate)
  let currents[k] = i(v$plate)
  let k = k + 1
end
let pin_volts   = v($pin)
let pin_current = i(v$pin)
echo record $state $&pin_volts $&pin_current $&volts $&currents
destroy all
