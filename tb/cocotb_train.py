"""Training run on giera_logic"""

import json
import os
from pathlib import Path

import cocotb

from model.afe import Afe, AfeParams
from tb import harness

CONFIG_ENV = "GIERA_TRAIN_CONFIG"


@cocotb.test()
async def train_once(dut):
    """Train on the model named in the configuration file and write the result."""
    config = json.loads(Path(os.environ[CONFIG_ENV]).read_text())
    params = AfeParams.from_json(config["params"])
    afe = Afe(params, pattern=config["pattern"], seed=config["seed"])

    result = await harness.train(dut, afe, rx_delay_ns=config["rx_delay_ns"],
                                 prbs15=config["pattern"] == "prbs15", phase=config.get("phase"))

    # Restart warm from the trained codes, and keep the cold result
    if config.get("warm") and result["locked"]:
        result["warm"] = await harness.restart(dut, warm=True)
    Path(config["result"]).write_text(json.dumps(result, indent=2) + "\n")
