import subprocess
import sys


class BenchError(Exception):
    pass


def level(handle):
    """Integer value of a port, or None while any bit is X or Z."""
    text = str(handle.value).lower()
    if not text or any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


def run_cocotb(out, sources, top, test_module, environment):
    """Builds the sources in Icarus under out/cocotb and runs the cocotb test module on top."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable}") from error

    build = out / "cocotb"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build, build_args=["-Wall"],
                     always=True, log_file=out / "cocotb_build.log")
    except subprocess.CalledProcessError as error:
        raise BenchError(f"iverilog exited with {error.returncode}, see cocotb_build.log") from error
    try:
        runner.test(test_module=test_module, hdl_toplevel=top, build_dir=build, test_dir=build,
                    results_xml=str(build / "results.xml"),
                    extra_env={**environment, "PYTHONDONTWRITEBYTECODE": "1"},
                    seed=1, log_file=out / "cocotb.log")
    except SystemExit as stop:
        raise BenchError(f"cocotb simulation exited with {stop.code}, see cocotb.log") from stop
