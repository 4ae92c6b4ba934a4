#!/usr/bin/env python3
"""Write a model fit into the default parameters of the Verilog-A model."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "honquad.va"

# The fitted block starts at this comment and ends at the first blank line
HEADER = "    // Tank and output, fitted by the model bench on the extracted core at tt"
FITTED = ("l_tank", "c_fixed", "c_lsb", "c_var", "v_var", "w_var", "amplitude", "fund_rejection_db")


def rewrite(text, parameters, source):
    """The model text with the fitted defaults and their source comment replaced."""
    start = text.find(HEADER)
    if start < 0:
        raise ValueError("the model has no fitted parameter block")
    end = text.find("\n\n", start)
    block = text[start:end].splitlines()
    lines = [HEADER, f"    // ({source})"]
    seen = set()
    for line in block[1:]:
        match = re.match(r"\s*parameter real (\w+) = (\S+?)(\s.*)?;$", line)
        if not match:
            continue
        name = match[1]
        if name not in parameters:
            raise ValueError(f"the fit gives no value for {name}")
        seen.add(name)
        lines.append(f"    parameter real {name} = {parameters[name]:.6g}{match[3] or ''};")
    missing = [name for name in FITTED if name not in seen]
    if missing:
        raise ValueError(f"the model's fitted block lacks {', '.join(missing)}")
    return text[:start] + "\n".join(lines) + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the fit of a model bench run into model/honquad.va.")
    parser.add_argument("fit", help="fit.json of a model bench run at tt")
    parser.add_argument("--source", required=True, help="the command and commit that made the fit")
    arguments = parser.parse_args(argv)
    record = json.loads(Path(arguments.fit).read_text())
    if record.get("corner") != "tt":
        raise SystemExit(f"model_defaults: the fit is from corner {record.get('corner')}, not tt")
    print(f"writing the fit of {arguments.fit} into {MODEL}")
    try:
        MODEL.write_text(rewrite(MODEL.read_text(), record["parameters"], arguments.source))
    except ValueError as error:
        raise SystemExit(f"model_defaults: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
