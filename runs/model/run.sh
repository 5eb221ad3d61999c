#!/usr/bin/env bash
# Model records
# Each corner fits the model from its block simulations and runs a 3.5 ms record of
# load and input steps; the table is copied here with the command that made it.
set -uo pipefail
cd "$(dirname "$0")/../.."
config=runs/model/records.toml
status=0
mkdir -p build/records

for corner in ${CORNERS:-tt ss_cold ff_hot}; do
  command=(signoff sim "$config" records --corner "$corner" --out "build/records/$corner")
  echo "records: $corner"
  if "${command[@]}" > "build/records/$corner.log" 2>&1; then result=ran; else result=failed; status=1; fi
  table=$(find "build/records/$corner" -name records.md | head -n 1)
  {
    echo "<!-- copied by runs/model/run.sh from the run of: ${command[*]} ($result) -->"
    if [ -n "$table" ]; then cat "$table"
    else echo "No table: the run $result."; tail -n 5 "build/records/$corner.log"; fi
  } > "runs/model/records_$corner.md"
done

# plot the load and input steps at tt
record=$(find build/records/tt -name records_record.txt | head -n 1)
if [ -n "$record" ]; then
  python3 -m measure.plot_model "$record" doc/model_load_step.png || status=1
else
  echo "records: no tt record to plot"; status=1
fi
exit $status
