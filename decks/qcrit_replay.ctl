* Replay at fixed charges in fC, each run from the start of the history.
foreach charge {{charges}}
{{run}}
  destroy all
end
