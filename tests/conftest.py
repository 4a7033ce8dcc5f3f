import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # light on a shared machine

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
