* Search on the offset in ps. The phase numbers the steps: the caller's lower and upper
* ends (1, 2), the wide lower end (3), narrowing (4) and the end (5). The reference run at the
* wide upper end comes first and sets the push-out limit. A caller's end that fails its check
* moves out to twice its distance from the bracket's middle, and after {{moves}} moves the
* wide bracket takes over. Narrowing follows src/timing/search.rs, which replays it: each end
* keeps its push-out less the limit (flow, fhigh) where its run had an output edge (elow,
* ehigh), and every figure passes through a printed string first, as the replay reads it.
set limit = 1e9
set fref = 0
set offset = {{wide_high}}
{{reference}}
if works
  let limit = delay * {{push}}
  set limit = "$&limit"
  set delayed = "$&delay"
  let excess = $delayed - $limit
  set fref = "$&excess"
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
set elow = 0
set flow = 0
set ehigh = 1
set fhigh = $fref
set narrowing = 0
set trial = 0
set replaced = 0
set stalled = 0
set widthbefore = 0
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
  let edge = final_ok * ready
  set edgenow = "$&edge"
  set delayed = "$&delay"
  let excess = $delayed - $limit
  set excessnow = "$&excess"
  if $phase = 1
    if works
      set high = $offset
      set ehigh = $edgenow
      set fhigh = $excessnow
      set bounded = 1
      let more = $moves + 1
      set moves = "$&more"
      let distance = ($below) * 2
      set below = "$&distance"
      let next = ($middle) - ($below)
      set offset = "$&next"
    else
      set low = $offset
      set elow = $edgenow
      set flow = $excessnow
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
        set ehigh = $edgenow
        set fhigh = $excessnow
        set phase = 4
      else
        set low = $offset
        set elow = $edgenow
        set flow = $excessnow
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
          set elow = $edgenow
          set flow = $excessnow
          set phase = 4
        end
      else
        if works
          set high = $offset
          set ehigh = $edgenow
          set fhigh = $excessnow
          set side = 2
        else
          set low = $offset
          set elow = $edgenow
          set flow = $excessnow
          set side = 1
        end
        if $trial = 1
          if $side = $replaced
            if $side = 2
              let half = ($flow) / 2
              set flow = "$&half"
            else
              let half = ($fhigh) / 2
              set fhigh = "$&half"
            end
            let repeat = 1
          else
            let repeat = 0
          end
          set replaced = $side
          let left = (($high) - ($low)) / ($widthbefore)
          let slow = (left gt {{trial_share}}) + repeat * (left gt {{repeat_share}})
          if slow > 0
            set stalled = 1
          else
            set stalled = 0
          end
        else
          set replaced = 0
          set stalled = 0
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
      set ehigh = 1
      set fhigh = $fref
    end
    set offset = {{wide_low}}
  end
  if $phase = 4
    if $narrowing = 0
      echo nipcharge narrow low=$low high=$high
      set narrowing = 1
    end
    let width = ($high) - ($low)
    if width > {{resolution}}
      let falsi = {{falsi}} * $elow * $ehigh * (1 - $stalled)
      if falsi > 0.5
        let next = (($low) * ($fhigh) - ($high) * ($flow)) / (($fhigh) - ($flow))
        if next - ($low) < {{resolution}}
          let next = ($low) + {{closing}}
        else
          if ($high) - next < {{resolution}}
            let next = ($high) - {{closing}}
          end
        end
        set trial = 1
      else
        let next = (($low) + ($high)) / 2
        set trial = 0
      end
      set offset = "$&next"
      set widthbefore = "$&width"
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
