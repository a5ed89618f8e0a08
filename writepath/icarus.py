import json
import os
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

from .spice import ROOT


def run_test(module, toplevel, build_folder, folder, variable, settings, result_name, error):
    """One cocotb test of a built design in Icarus, in a folder of its own, with its settings as JSON in
    one environment variable; the result file that the test wrote, read as JSON. error is the exception
    raised where the test wrote none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / result_name
    if result_path.exists():
        result_path.unlink()
    settings = dict(settings, result=str(result_path))
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
    # a runner a test, because a runner keeps the environment of its last test
    try:
        get_runner("icarus").test(test_module=module, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog",
                                  build_dir=build_folder, test_dir=folder, seed=1,
                                  extra_env={variable: json.dumps(settings), "PYTHONPATH": path},
                                  results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except SystemExit:
        # the runner exits on a failed test; the result file and the failure message say what happened
        pass
    if not result_path.exists():
        failures = []
        if (folder / "results.xml").exists():
            failures = [element.get("message", "") for element in
                        ElementTree.parse(folder / "results.xml").getroot().iter("failure")]
        raise error(f"{folder} wrote no result: {'; '.join(failures) or 'no test ran'}")
    return json.loads(result_path.read_text())
