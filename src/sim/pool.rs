//! Job pool that runs ngspice decks on rayon workers, one process per worker at a time. Each
//! worker has its own run folder, where it writes the deck beside a copy of the kit's
//! `.spiceinit`. A deck whose key is in the cache, with inputs equal to this host's, is not run
//! again; only output that the caller accepts is stored.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use rayon::prelude::*;

use super::cache::{self, Entry, HostInputs};
use crate::kit::Kit;
use crate::{fail, Error, Result};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Job {
    pub name: String,
    /// The whole rendered ngspice deck.
    pub deck: String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Outcome {
    pub stdout: String,
    pub cached: bool,
    /// Why `accept` refused the output, where the caller asked to keep refused output.
    pub refused: Option<String>,
}

pub struct Pool {
    kit: Kit,
    runs_dir: PathBuf,
    cache: Option<(PathBuf, HostInputs)>,
    ngspice: String,
    spiceinit: Vec<u8>,
    threads: rayon::ThreadPool,
    progress: Option<String>,
}

/// Finished decks of one batch, counted as they finish.
struct Tally {
    total: usize,
    done: AtomicUsize,
    start: Instant,
}

/// One progress line: finished decks against the batch and the seconds since it started.
pub fn progress_line(label: &str, done: usize, total: usize, seconds: f64) -> String {
    format!("{label}: {done} of {total} decks done, {seconds:.0} s")
}

impl Pool {
    /// `cache_dir` None runs every job outside the cache: nothing is read there or written.
    pub fn new(
        kit: Kit,
        runs_dir: PathBuf,
        cache_dir: Option<PathBuf>,
        workers: usize,
    ) -> Result<Pool> {
        if workers == 0 {
            fail!("the job pool needs at least one worker");
        }

        let ngspice = cache::ngspice_version()?;
        let spiceinit = fs::read(kit.spiceinit())
            .map_err(|e| Error(format!("cannot read {}: {e}", kit.spiceinit().display())))?;

        // Run folders are absolute, so a deck resolves its includes the same way in the key
        // and in ngspice.
        create(&runs_dir)?;
        let runs_dir = fs::canonicalize(&runs_dir)
            .map_err(|e| Error(format!("cannot open {}: {e}", runs_dir.display())))?;

        let cache = match cache_dir {
            Some(dir) => {
                create(&dir)?;
                Some((dir, HostInputs::read(&kit, ngspice.clone())?))
            }
            None => None,
        };

        let threads = rayon::ThreadPoolBuilder::new()
            .num_threads(workers)
            .thread_name(|index| format!("ngspice-w{index}"))
            .build()
            .map_err(|e| Error(format!("cannot start {workers} workers: {e}")))?;

        Ok(Pool {
            kit,
            runs_dir,
            cache,
            ngspice,
            spiceinit,
            threads,
            progress: None,
        })
    }

    /// Prints a line on standard error as each deck of a batch finishes, so that a long run
    /// shows how far it has come.
    pub fn reporting(mut self, label: &str) -> Pool {
        self.progress = Some(label.to_string());
        self
    }

    /// The ngspice version line read when the pool started.
    pub fn ngspice(&self) -> &str {
        &self.ngspice
    }

    /// Runs every job and returns their results in job order. `accept` judges each output,
    /// cached or fresh; output that it refuses is an error and is not stored.
    pub fn run_all<F>(&self, jobs: &[Job], accept: F) -> Vec<Result<Outcome>>
    where
        F: Fn(&Job, &str) -> Result<()> + Sync,
    {
        self.batch(jobs, &accept, false)
    }

    /// Like `run_all`, but output that `accept` refuses comes back with the reason in
    /// `refused` instead of as an error. It is still not stored. A deck that holds several
    /// rows uses this, so that one failed row does not take the others with it.
    pub fn run_all_keeping<F>(&self, jobs: &[Job], accept: F) -> Vec<Result<Outcome>>
    where
        F: Fn(&Job, &str) -> Result<()> + Sync,
    {
        self.batch(jobs, &accept, true)
    }

    fn batch<F>(&self, jobs: &[Job], accept: &F, keep_refused: bool) -> Vec<Result<Outcome>>
    where
        F: Fn(&Job, &str) -> Result<()> + Sync,
    {
        let tally = Tally { total: jobs.len(), done: AtomicUsize::new(0), start: Instant::now() };
        self.threads.install(|| {
            jobs.par_iter()
                .map(|job| {
                    let result = self.run(job, accept, keep_refused);
                    if let Some(label) = &self.progress {
                        let done = tally.done.fetch_add(1, Ordering::SeqCst) + 1;
                        eprintln!("{}", progress_line(label, done, tally.total, tally.start.elapsed().as_secs_f64()));
                    }
                    result
                })
                .collect()
        })
    }

    fn run<F>(&self, job: &Job, accept: &F, keep_refused: bool) -> Result<Outcome>
    where
        F: Fn(&Job, &str) -> Result<()> + Sync,
    {
        let Some(worker) = rayon::current_thread_index() else {
            fail!("job {}: not on a pool worker", job.name);
        };
        let folder = self.runs_dir.join(format!("w{worker}"));
        create(&folder)?;
        write(&folder.join("deck.sp"), job.deck.as_bytes())?;
        write(&folder.join(".spiceinit"), &self.spiceinit)?;

        // Cache lookup
        let mut pending = None;
        if let Some((cache_dir, host)) = &self.cache {
            let inputs = host
                .inputs(&job.deck, &folder)
                .map_err(|e| Error(format!("job {}: {e}", job.name)))?;
            let key = inputs.key();

            match cache::load(cache_dir, &key, &inputs) {
                Ok(Some(entry)) => match accept(job, &entry.stdout) {
                    Ok(()) => {
                        return Ok(Outcome {
                            stdout: entry.stdout,
                            cached: true,
                            refused: None,
                        })
                    }
                    Err(e) => eprintln!(
                        "job {}: cached output not accepted, running again: {e}",
                        job.name
                    ),
                },
                Ok(None) => {}
                Err(e) => eprintln!("job {}: {e}; running again", job.name),
            }
            pending = Some((
                cache_dir,
                Entry {
                    key,
                    name: job.name.clone(),
                    inputs,
                    stdout: String::new(),
                },
            ));
        }

        // Fresh run
        let stdout = self.simulate(job, &folder)?;
        if let Err(e) = accept(job, &stdout) {
            if keep_refused {
                return Ok(Outcome { stdout, cached: false, refused: Some(e.0) });
            }
            fail!("job {}: {e}", job.name);
        }

        if let Some((cache_dir, mut entry)) = pending {
            entry.stdout = stdout.clone();
            cache::store(cache_dir, &entry).map_err(|e| Error(format!("job {}: {e}", job.name)))?;
        }
        Ok(Outcome {
            stdout,
            cached: false,
            refused: None,
        })
    }

    fn simulate(&self, job: &Job, folder: &Path) -> Result<String> {
        let output = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(folder)
            .envs(self.kit.env())
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .output()
            .map_err(|e| Error(format!("job {}: cannot run ngspice: {e}", job.name)))?;

        let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
        let stderr = String::from_utf8_lossy(&output.stderr);

        if let Some(line) = fault(&stdout, &stderr) {
            fail!("job {}: ngspice: {line}", job.name);
        }
        if !output.status.success() {
            let last = stderr
                .lines()
                .rev()
                .find(|l| !l.trim().is_empty())
                .unwrap_or("no message");
            fail!(
                "job {}: ngspice ended with {}: {}",
                job.name,
                output.status,
                last.trim()
            );
        }
        Ok(stdout)
    }
}

/// The first line that shows a failed run. ngspice reports control errors and aborted
/// analyses this way while still exiting with 0.
fn fault(stdout: &str, stderr: &str) -> Option<String> {
    stderr
        .lines()
        .chain(stdout.lines())
        .map(str::trim)
        .find(|line| {
            line.starts_with("Error")
                || line.starts_with("ERROR")
                || line.contains("simulation(s) aborted")
                || line.contains("Timestep too small")
        })
        .map(str::to_string)
}

fn create(dir: &Path) -> Result<()> {
    fs::create_dir_all(dir).map_err(|e| Error(format!("cannot create {}: {e}", dir.display())))
}

fn write(path: &Path, bytes: &[u8]) -> Result<()> {
    fs::write(path, bytes).map_err(|e| Error(format!("cannot write {}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::tests::{kit, scratch};

    fn divider(name: &str, marker: &str, extra: &str) -> Job {
        let deck = format!(
            "* divider {name}\n\
             V1 in 0 1.2\n\
             R1 in mid 1k\n\
             R2 mid 0 1k\n\
             .control\n\
             set num_threads=1\n\
             op\n\
             echo {marker}\n\
             print v(mid)\n\
             {extra}\n\
             .endc\n\
             .end\n"
        );
        Job {
            name: name.to_string(),
            deck,
        }
    }

    fn needs_marker(job: &Job, stdout: &str) -> Result<()> {
        let marker = job
            .deck
            .lines()
            .find_map(|l| l.strip_prefix("echo "))
            .unwrap();
        if !stdout.lines().any(|l| l == marker) {
            fail!("marker {marker} missing");
        }
        Ok(())
    }

    fn entries(cache_dir: &Path) -> Vec<PathBuf> {
        let mut found = Vec::new();
        for folder in fs::read_dir(cache_dir).unwrap() {
            for file in fs::read_dir(folder.unwrap().path()).unwrap() {
                found.push(file.unwrap().path());
            }
        }
        found
    }

    #[test]
    fn warm_run_repeats_the_cold_output() {
        let dir = scratch("pool-warm");
        let cache_dir = dir.join("cache");
        let pool = Pool::new(kit(), dir.join("runs"), Some(cache_dir.clone()), 2).unwrap();
        let jobs = [divider("divider", "divider-marker", "")];

        let cold = pool.run_all(&jobs, needs_marker).remove(0).unwrap();
        assert!(!cold.cached);
        assert!(
            cold.stdout.contains("v(mid) = 6.000000e-01"),
            "{}",
            cold.stdout
        );
        assert!(
            dir.join("runs/w0/.spiceinit").is_file() || dir.join("runs/w1/.spiceinit").is_file()
        );
        assert_eq!(entries(&cache_dir).len(), 1);

        let warm = pool.run_all(&jobs, needs_marker).remove(0).unwrap();
        assert!(warm.cached);
        assert_eq!(warm.stdout.as_bytes(), cold.stdout.as_bytes());
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn results_keep_job_order() {
        let dir = scratch("pool-order");
        let pool = Pool::new(kit(), dir.join("runs"), None, 3).unwrap();
        let jobs: Vec<Job> = (0..6)
            .map(|i| divider(&format!("job{i}"), &format!("marker-{i}"), ""))
            .collect();

        let results = pool.run_all(&jobs, needs_marker);
        assert_eq!(results.len(), jobs.len());
        for (i, result) in results.into_iter().enumerate() {
            let outcome = result.unwrap();
            assert!(!outcome.cached);
            assert!(outcome.stdout.lines().any(|l| l == format!("marker-{i}")));
        }
        assert!(!dir.join("cache").exists());
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn refused_output_is_not_stored() {
        let dir = scratch("pool-refused");
        let cache_dir = dir.join("cache");
        let pool = Pool::new(kit(), dir.join("runs"), Some(cache_dir.clone()), 1).unwrap();
        let jobs = [divider("picky", "divider-marker", "")];

        let e = pool
            .run_all(&jobs, |_, _| fail!("missing measurement q_min"))
            .remove(0)
            .unwrap_err();
        assert_eq!(e.0, "job picky: missing measurement q_min");
        assert!(entries(&cache_dir).is_empty());

        // kept, the output comes back with the reason and is still not stored
        let kept = pool.run_all_keeping(&jobs, |_, _| fail!("missing measurement q_min")).remove(0).unwrap();
        assert_eq!(kept.refused.as_deref(), Some("missing measurement q_min"));
        assert!(kept.stdout.contains("divider-marker"));
        assert!(entries(&cache_dir).is_empty());
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn control_error_fails_the_job() {
        let dir = scratch("pool-error");
        let cache_dir = dir.join("cache");
        let pool = Pool::new(kit(), dir.join("runs"), Some(cache_dir.clone()), 1).unwrap();
        let jobs = [divider(
            "broken",
            "divider-marker",
            "let x = undefinedvec + 1",
        )];

        let e = pool.run_all(&jobs, needs_marker).remove(0).unwrap_err();
        assert!(e.0.starts_with("job broken: ngspice: Error"), "{e}");
        assert!(e.0.contains("undefinedvec"), "{e}");
        assert!(entries(&cache_dir).is_empty());
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn missing_include_fails_before_the_run() {
        let dir = scratch("pool-include");
        let pool = Pool::new(kit(), dir.join("runs"), Some(dir.join("cache")), 1).unwrap();
        let mut job = divider("lost", "divider-marker", "");
        job.deck = job.deck.replacen("V1", ".include nowhere.lib\nV1", 1);

        let e = pool
            .run_all(std::slice::from_ref(&job), needs_marker)
            .remove(0)
            .unwrap_err();
        assert!(e.0.starts_with("job lost: cannot find nowhere.lib"), "{e}");

        let outside = Pool::new(kit(), dir.join("runs"), None, 1).unwrap();
        let e = outside.run_all(&[job], needs_marker).remove(0).unwrap_err();
        assert!(e.0.starts_with("job lost: ngspice"), "{e}");
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn entry_from_another_host_is_replaced() {
        let dir = scratch("pool-replace");
        let cache_dir = dir.join("cache");
        let pool = Pool::new(kit(), dir.join("runs"), Some(cache_dir.clone()), 1).unwrap();
        let job = divider("foreign", "divider-marker", "");

        let (_, host) = pool.cache.as_ref().unwrap();
        let local = host.inputs(&job.deck, &pool.runs_dir.join("w0")).unwrap();
        let mut recorded = local.clone();
        recorded.ngspice = "ngspice-44 : Circuit level simulation program".to_string();
        let foreign = Entry {
            key: local.key(),
            name: job.name.clone(),
            inputs: recorded,
            stdout: "stale\n".into(),
        };
        cache::store(&cache_dir, &foreign).unwrap();

        let fresh = pool
            .run_all(std::slice::from_ref(&job), needs_marker)
            .remove(0)
            .unwrap();
        assert!(!fresh.cached);
        assert_ne!(fresh.stdout, "stale\n");

        let stored = cache::load(&cache_dir, &local.key(), &local)
            .unwrap()
            .unwrap();
        assert_eq!(stored.stdout, fresh.stdout);
        let warm = pool.run_all(&[job], needs_marker).remove(0).unwrap();
        assert!(warm.cached);
        assert_eq!(warm.stdout, fresh.stdout);
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn cached_output_is_judged_again() {
        let dir = scratch("pool-rejudge");
        let pool = Pool::new(kit(), dir.join("runs"), Some(dir.join("cache")), 1).unwrap();
        let jobs = [divider("judged", "divider-marker", "")];
        pool.run_all(&jobs, needs_marker).remove(0).unwrap();

        let e = pool
            .run_all(&jobs, |_, _| fail!("stricter check"))
            .remove(0)
            .unwrap_err();
        assert_eq!(e.0, "job judged: stricter check");
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn no_workers_is_an_error() {
        let dir = scratch("pool-zero");
        let e = Pool::new(kit(), dir.join("runs"), None, 0).err().unwrap();
        assert!(e.0.contains("at least one worker"), "{e}");
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn kit_without_spiceinit_is_an_error() {
        let dir = scratch("pool-spiceinit");
        fs::create_dir_all(dir.join("ihp-sg13g2")).unwrap();
        let bare = Kit::open(&dir, "ihp-sg13g2").unwrap();
        let e = Pool::new(bare.clone(), dir.join("runs"), None, 1)
            .err()
            .unwrap();
        assert!(e.0.contains(&bare.spiceinit().display().to_string()), "{e}");
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn progress_counts_decks_and_seconds() {
        assert_eq!(progress_line("qcrit", 12, 53, 94.6), "qcrit: 12 of 53 decks done, 95 s");
        assert_eq!(progress_line("qcrit", 53, 53, 0.4), "qcrit: 53 of 53 decks done, 0 s");
    }

    #[test]
    fn fault_lines() {
        assert_eq!(
            fault("", "Warning: x\nError: RHS \"a\" invalid\n"),
            Some("Error: RHS \"a\" invalid".into())
        );
        assert_eq!(
            fault("ERROR: no such vector\n", ""),
            Some("ERROR: no such vector".into())
        );
        assert_eq!(
            fault("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", ""),
            Some("doAnalyses: TRAN:  Timestep too small; time = 1e-09".into())
        );
        assert_eq!(
            fault("tran simulation(s) aborted\n", ""),
            Some("tran simulation(s) aborted".into())
        );
        assert_eq!(
            fault("error_q = 1.0e-3\nq_errors = 0\n", "Warning: Error-free\n"),
            None
        );
        assert_eq!(fault("Note: fine\n", ""), None);
    }
}
