#!/usr/bin/env python3
"""A stand-in for `utsig worker` in the pool's tests: it answers each job with a made-up outcome
(its id as the one crossing time, its process id as the one read value), and exits at once, as a
crashed worker would, on a job whose label contains "die"."""
import json
import os
import sys

for line in sys.stdin:
    job = json.loads(line)
    if "die" in job["label"]:
        sys.exit(3)
    reply = {"id": job["id"], "outcome": {"crossings_s": [float(job["id"])], "integrals": [], "reads": [float(os.getpid())], "vectors": [], "points": 1},
             "error": None, "loaded_deck": False}
    sys.stdout.write(json.dumps(reply) + "\n")
    sys.stdout.flush()
