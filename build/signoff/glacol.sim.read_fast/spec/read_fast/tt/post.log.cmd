cd /work/main && bash -e -o pipefail -c 'python3 benches/measure.py benches/stim/read_fast.json --access --strict'
