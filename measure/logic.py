import re

from measure import MeasureError

SUMMARY = re.compile(r"\s*(\w+)\s*=(.*)")
COUNT = re.compile(r"\d+")


def summary_count(text, name, bench):
    values = [match[2].strip() for match in map(SUMMARY.fullmatch, text.splitlines()) if match and match[1] == name]
    if not values:
        raise MeasureError(f"{bench} printed no '{name} = N' line, so it did not reach its end")
    if len(values) > 1:
        raise MeasureError(f"{bench} printed {len(values)} '{name}' lines")
    if not COUNT.fullmatch(values[0]):
        raise MeasureError(f"{bench} printed '{name} = {values[0]}', which is not a count")
    return int(values[0])


def bench_count(text, figure, tally, bench):
    # A bench that checked nothing has no figure, whatever count of failures it prints.
    if summary_count(text, tally, bench) == 0:
        raise MeasureError(f"{bench} reports no {tally}, so it judged nothing")
    return summary_count(text, figure, bench)
