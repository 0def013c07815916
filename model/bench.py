from meas import deck, record
from model import blocks, params, sndr


def main():
    folder = record.run_folder()
    deck.run_all(blocks.jobs(folder))
    parameters, extra = blocks.read(folder)

    # the run's own output, for make sndr and the datasheet; nothing in the check reads it back
    params.write(parameters, folder / "params.json")
    blocks.emit(parameters, extra)
    try:
        figures = sndr.figures(parameters)
    except sndr.SweepError as error:
        raise record.RecordError(str(error)) from None
    printed = {name for name in vars(parameters)} | {"g_drawn"}
    for name, value in figures.items():
        if name not in printed:
            record.emit(name, value)


if __name__ == "__main__":
    record.main_guard(main)
