"""Run a command and print the CPU time that it and every process it waited for used."""
import resource
import subprocess
import sys


def run(command):
    """Run the command; return its exit status and the CPU seconds of its process tree."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        print(f"error: {command[0]}: {error.strerror}", file=sys.stderr)
        return 127, None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return status, seconds


def main(argv):
    if not argv:
        print("usage: cputotal.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    status, seconds = run(argv)
    if seconds is None:
        return status
    print(f"total: {seconds / 60:.2f} CPU minutes for everything that {' '.join(argv)} ran")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
