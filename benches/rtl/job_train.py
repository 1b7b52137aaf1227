"""One training run for model.loops.train(): the job from $CAIMUX_RTL_JOB, the result as JSON."""
import json
import os
from pathlib import Path

import cocotb

import harness
from model.loops import Plant


@cocotb.test()
async def train_job(dut):
    job = json.loads(Path(os.environ["CAIMUX_RTL_JOB"]).read_text())
    b = harness.Bench(dut)
    await b.init()
    await b.reset()
    r = await harness.train(b, Plant.from_dict(job["plant"]), job["duty_in"], seed=job["seed"],
                            post=job["post"], pre=job["pre"], edge_sel=job["edge_sel"],
                            dcc_wait=job["dcc_wait"], term_wait=job["term_wait"], tmo=job["tmo"],
                            trace=True)
    Path(job["out"]).write_text(json.dumps(r))
    assert not r["hang"], "training did not reach DONE within the cycle limit"
