* The reference run at the wide upper end, then one run at each given offset in ps.
set limit = 1e9
set offset = {{wide_high}}
{{reference}}
let limit = delay * {{push}}
set limit = "$&limit"
destroy all
foreach offset {{offsets}}
{{run}}
  destroy all
end
