* Bisection on the strike charge in fC. The phase numbers the steps in order: the unstruck
* run (0), the narrow lower and upper ends of a history after the first (1, 2), the doubling
* upper end (3), halving (4) and the end (5). A narrow end that fails its check moves out to
* twice its distance from the first history's value, and after {{moves}} moves the full
* bracket takes over.
set low = 0
set high = {{upper}}
set charge = 0
set doublings = 0
set phase = 0
set moves = 0
set bounded = 0
let distance = {{below}} * $reference
set below = "$&distance"
set above = {{above}}
while $phase < 5
{{run}}
  if $phase = 0
    if held
      if {{narrow}} * $reference > 0
        set phase = 1
        let next = $reference - $below
        set charge = "$&next"
      else
        set phase = 3
        set charge = $high
      end
    else
      echo nipcharge stop history={{history}} reason=flips-unstruck
      set phase = 5
    end
  else
    if $phase = 1
      if held
        set low = $charge
        set moves = 0
        if $bounded = 1
          set phase = 4
        else
          set phase = 2
          let next = $reference + $above
          set charge = "$&next"
        end
      else
        set high = $charge
        set bounded = 1
        let more = $moves + 1
        set moves = "$&more"
        let distance = $below * 2
        set below = "$&distance"
        let next = $reference - $below
        set charge = "$&next"
      end
    else
      if $phase = 2
        if flipped
          set high = $charge
          set phase = 4
        else
          set low = $charge
          let more = $moves + 1
          set moves = "$&more"
          let distance = $above * 2
          set above = "$&distance"
          let next = $reference + $above
          set charge = "$&next"
        end
      else
        if $phase = 3
          if flipped
            set phase = 4
          else
            set low = $high
            let next = $high * 2
            set high = "$&next"
            let more = $doublings + 1
            set doublings = "$&more"
            if $doublings > {{doublings}}
              echo nipcharge stop history={{history}} reason=no-flip high=$low
              set phase = 5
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
      end
    end
    if $moves > {{moves}}
      set moves = 0
      set low = 0
      set high = {{upper}}
      set charge = {{upper}}
      set phase = 3
    end
    if $phase = 4
      let width = $high - $low
      if width > {{step}}
        let middle = ($low + $high) / 2
        set charge = "$&middle"
      else
        echo nipcharge bracket history={{history}} low=$low high=$high
{{publish}}
        set phase = 5
      end
    end
  end
  destroy all
end
