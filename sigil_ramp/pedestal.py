from . import model_bench, waveform
from .runs import Runner, granted_cores, run_side_by_side


def main():
    runner = Runner(waveform.run_folder())
    runs = model_bench.nominal_runs(runner)
    print(f"note: headroom, comparator trip and mirror runs at this corner, {min(granted_cores(), len(runs))} at once; "
          "the model's 0 K count without comparator noise")
    parameters = model_bench.nominal_parameters(run_side_by_side(runs), runner)
    model_bench.emit_nominal(parameters)


if __name__ == "__main__":
    waveform.main_guard(main)
