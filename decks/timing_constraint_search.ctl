* Bisection on the offset in ps. The phase numbers the steps: the caller's lower and upper
* ends (1, 2), the wide lower end (3), halving (4) and the end (5). The reference run at the
* wide upper end comes first and sets the push-out limit. A caller's end that fails its check
* moves out to twice its distance from the bracket's middle, and after {{moves}} moves the
* wide bracket takes over.
set limit = 1e9
set offset = {{wide_high}}
{{reference}}
if works
  let limit = delay * {{push}}
  set limit = "$&limit"
  set phase = {{first_phase}}
else
  echo nipcharge stop reason=reference-fails offset={{wide_high}}
  set phase = 5
end
destroy all
set low = {{wide_low}}
set high = {{wide_high}}
set middle = {{middle}}
set below = {{below}}
set above = {{above}}
set moves = 0
set bounded = 0
set runs = 1
if $phase = 1
  let next = ($middle) - ($below)
  set offset = "$&next"
else
  set offset = {{wide_low}}
end
while $phase < 5
  if $offset < {{wide_low}}
    set offset = {{wide_low}}
  end
  if $offset > {{wide_high}}
    set offset = {{wide_high}}
  end
{{run}}
  let more = $runs + 1
  set runs = "$&more"
  if $phase = 1
    if works
      set high = $offset
      set bounded = 1
      let more = $moves + 1
      set moves = "$&more"
      let distance = ($below) * 2
      set below = "$&distance"
      let next = ($middle) - ($below)
      set offset = "$&next"
    else
      set low = $offset
      set moves = 0
      if $bounded = 1
        set phase = 4
      else
        set phase = 2
        let next = ($middle) + ($above)
        set offset = "$&next"
      end
    end
  else
    if $phase = 2
      if works
        set high = $offset
        set phase = 4
      else
        set low = $offset
        let more = $moves + 1
        set moves = "$&more"
        let distance = ($above) * 2
        set above = "$&distance"
        let next = ($middle) + ($above)
        set offset = "$&next"
      end
    else
      if $phase = 3
        if works
          echo nipcharge stop reason=wide-low-works offset=$offset
          set phase = 5
        else
          set low = $offset
          set phase = 4
        end
      else
        if works
          set high = $offset
        else
          set low = $offset
        end
      end
    end
  end
  if $moves > {{moves}}
    set moves = 0
    set phase = 3
    set low = {{wide_low}}
    if $bounded = 0
      set high = {{wide_high}}
    end
    set offset = {{wide_low}}
  end
  if $phase = 4
    let width = ($high) - ($low)
    if width > {{resolution}}
      let next = (($low) + ($high)) / 2
      set offset = "$&next"
    else
      echo nipcharge bracket low=$low high=$high
      set phase = 5
    end
  end
  if $runs > {{run_limit}}
    echo nipcharge stop reason=run-limit runs=$runs
    set phase = 5
  end
  destroy all
end
