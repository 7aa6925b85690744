"""Plain-text output of the study scripts."""
from concurrent.futures import ThreadPoolExecutor


def table(headers, rows):
    """An RST simple table; every row has a cell under each header, and the first column of every row holds text."""
    cells = [[str(value) for value in headers]] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def parallel(jobs, work, workers):
    """{job: (result, None) or (None, error)} with every job run, at most workers at a time. Any failure, a crash
    included, is kept with its job, so the caller reports it after the others have run."""
    def guarded(job):
        try:
            return work(job), None
        except Exception as error:
            return None, error

    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(jobs, pool.map(guarded, jobs)))
