* Bisection on the strike charge in fC. Phase 0 runs the unstruck check at 0 fC, phase 1
* raises the upper end until it flips, phase 2 halves the bracket, phase 3 ends.
set low = 0
set high = {{upper}}
set charge = 0
set doublings = 0
set phase = 0
while $phase < 3
{{run}}
  if $phase = 0
    if held
      set phase = 1
      set charge = $high
    else
      echo nipcharge stop history={{history}} reason=flips-unstruck
      set phase = 3
    end
  else
    if $phase = 1
      if flipped
        set phase = 2
      else
        set low = $high
        let next = $high * 2
        set high = "$&next"
        let more = $doublings + 1
        set doublings = "$&more"
        if $doublings > {{doublings}}
          echo nipcharge stop history={{history}} reason=no-flip high=$low
          set phase = 3
        end
        set charge = $high
      end
    else
      if flipped
        set high = $charge
      else
        set low = $charge
      end
    end
    if $phase = 2
      let width = $high - $low
      if width > {{step}}
        let middle = ($low + $high) / 2
        set charge = "$&middle"
      else
        echo nipcharge bracket history={{history}} low=$low high=$high
        set phase = 3
      end
    end
  end
  destroy all
end
