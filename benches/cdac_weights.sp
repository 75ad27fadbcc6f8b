cdac_weights
*******************************************************************************
* cdac_weights.sp
* Capacitance of the DAC's plates to each other and to VSS
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

* Every port is held by a source. One plate at a time is driven with 1 V AC,
* and the current into each of the other sources gives its capacitance to
* the driven plate.
VTOP  top  0  dc 0 ac 0
VREF  ref  0  dc 0 ac 0
VBU1  bu1  0  dc 0 ac 0
VBU2  bu2  0  dc 0 ac 0
VBU3  bu3  0  dc 0 ac 0
VBU4  bu4  0  dc 0 ac 0
VBU5  bu5  0  dc 0 ac 0
VBU6  bu6  0  dc 0 ac 0
VBU7  bu7  0  dc 0 ac 0
VBB4  bb4  0  dc 0 ac 0
VBB2  bb2  0  dc 0 ac 0
VBB1  bb1  0  dc 0 ac 0
VBR   br   0  dc 0 ac 0

XDUT  top ref bu1 bu2 bu3 bu4 bu5 bu6 bu7 bb4 bb2 bb1 br 0 adc_cdac

.control
set num_threads = 1

*==============================================================================
* Settings
*==============================================================================

let frequency = 1meg
let omega     = 2 * pi * frequency
set ports     = ( vtop vref vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1 vbr )

echo "record settings $&frequency"

*==============================================================================
* Plates
*==============================================================================

* A record holds the driven plate's own capacitance, then its capacitance to
* each port of ports, in the order of the sources above, all in F.
foreach plate vtop vref
  alter $plate acmag = 1
  ac lin 1 $&frequency $&frequency
  let own = -imag(i($plate)) / omega
  set line = "$&own"
  foreach port $ports
    let capacitance = imag(i($port)) / omega
    set line = "$line $&capacitance"
  end
  echo "record $plate $line"
  alter $plate acmag = 0
end

echo "bench complete"
.endc

.end
