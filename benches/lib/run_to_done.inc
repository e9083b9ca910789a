* ============================================================================
* run_to_done.inc  Run until the last result's done falls
* ============================================================================
* Needs the vector pending, the number of results, set before the include.
* The run stops as the last result's done falls instead of at tstop. It
* resumes only from a stop at a rise of done, because a resume after the
* end would start the run again.

.control
stop when v(done) > 0.6
run
while pending > 0
  let done_now = v(done)
  if done_now[length(done_now) - 1] < 0.6
    break
  end
  delete all
  stop when v(done) < 0.6
  resume
  let pending = pending - 1
  if pending > 0
    delete all
    stop when v(done) > 0.6
    resume
  end
end
delete all
.endc
