* Detection: each run samples every net just before the first write edge of each data
* period, and the first period within the tolerance of the one before is steady. A short
* run comes first; the run to the limit follows only when the short one found no steady period.
set steady = 0
foreach span {{spans}}
  if $steady = 0
    let stopv = {{lead}} + (2 * $span + 1) * {{period}}
    set stopv = "$&stopv"
    alterparam tstrike = $stopv
    reset
    tran {{tstep}} $stopv 0 {{tmax}}
    echo nipcharge detect history={{history}} periods=$span
    let j = 0
{{clear}}
    while j <= $span
      let at = {{first_sample}} + j * {{data_period}}
      set at = "$&at"
      let worst = 0
{{sample}}
      echo nipcharge sample history={{history}} period=$&j{{values}}
      if $steady = 0
        if j > 0
          if worst < {{tolerance}}
            set steady = "$&j"
          end
        end
      end
      let j = j + 1
    end
  end
end
