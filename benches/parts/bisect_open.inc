* ============================================================================
* bisect_open.inc : first half of a bracket-then-bisect search loop
* ============================================================================

* Control lines of comparator_trnoise, comparator_meta and comparator_kickback.
* The deck sets bracket and resolution, and follows this part with the body
* of one step, which runs at the input trial and sets positive to 1 where
* the decision is high, and then with bisect_close.inc. The search's vectors
* live in the constant plot, which a destroy all in the body spares.
* Both ends of the bracket are tried first, -bracket and then +bracket, and
* a search whose ends do not decide low and high is not bracketed.
setplot const
let below     = -bracket
let above     = bracket
let bracketed = 1
let r         = 1
let searching = 1
while searching
  setplot const
  if r eq 1
    let trial = -bracket
  else
    if r eq 2
      let trial = bracket
    else
      let trial = (below + above) / 2
    end
  end
