* ============================================================================
* bisect_close.inc : second half of a bracket-then-bisect search loop
* ============================================================================

* Follows bisect_open.inc and the body of one step. The part leaves trip,
* the middle of the last interval, with below, above and bracketed.
  if (r eq 1) and positive
    let bracketed = 0
  end
  if (r eq 2) and not positive
    let bracketed = 0
  end
  if r ge 3
    if positive
      let above = trial
    else
      let below = trial
    end
  end

  let r = r + 1
  let searching = bracketed and ((r le 2) or (above - below gt resolution))
end
let trip = (below + above) / 2
