// ngspice runs as processes
#include "spice/run.hpp"

#include <spawn.h>
#include <sys/wait.h>
#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <vector>

#include "util/error.hpp"

extern char** environ;

namespace tla::spice {

std::string ngspice_program() {
  const char* p = std::getenv("TLA_NGSPICE");
  return p && *p ? p : "ngspice";
}

namespace {

bool executable(const std::string& path) {
  struct stat st {};
  return stat(path.c_str(), &st) == 0 && S_ISREG(st.st_mode) && access(path.c_str(), X_OK) == 0;
}

int spawn(const std::vector<std::string>& argv, const std::string& folder, const std::string& log_path) {
  // Give each run one thread, because the workers share the cores.
  std::vector<std::string> env_text;
  for (char** e = environ; *e; ++e) {
    const std::string kv(*e);
    if (kv.rfind("OMP_NUM_THREADS=", 0) == 0) continue;
    env_text.push_back(kv);
  }
  env_text.push_back("OMP_NUM_THREADS=1");
  std::vector<char*> envp, args;
  for (auto& s : env_text) envp.push_back(s.data());
  envp.push_back(nullptr);
  std::vector<std::string> argv_copy(argv);
  for (auto& s : argv_copy) args.push_back(s.data());
  args.push_back(nullptr);

  // Redirect output to the log
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
#if defined(__GLIBC__) && (__GLIBC__ > 2 || (__GLIBC__ == 2 && __GLIBC_MINOR__ >= 29))
  posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
#endif
  pid_t pid = 0;
  const int rc = posix_spawnp(&pid, args[0], &actions, nullptr, args.data(), envp.data());
  posix_spawn_file_actions_destroy(&actions);
  if (rc != 0) throw RunError("cannot start " + argv[0] + " (is it installed?)");

  // Wait for its exit code
  int status = 0;
  if (waitpid(pid, &status, 0) < 0) throw RunError("lost the process of " + argv[0]);
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}  // namespace

std::string resolve_ngspice() {
  const std::string program = ngspice_program();
  const char* from_env = std::getenv("TLA_NGSPICE");
  const std::string named = from_env && *from_env ? "TLA_NGSPICE=" + program : program;

  // Search PATH for the name
  if (program.find('/') != std::string::npos) {
    if (executable(program)) return program;
    throw RunError("cannot start ngspice: " + named + " is not an executable file");
  }
  const char* path = std::getenv("PATH");
  std::istringstream dirs(path ? path : "");
  for (std::string dir; std::getline(dirs, dir, ':');)
    if (!dir.empty() && executable(dir + "/" + program)) return dir + "/" + program;
  throw RunError("cannot start ngspice: no " + named + " on PATH");
}

RunResult run_ngspice(const std::string& folder, const std::string& deck, const std::string& log_name) {
  const std::string program = resolve_ngspice();
  RunResult r;
  r.log_path = folder + "/" + log_name;
  // Name the log relative to folder, where ngspice starts.
  r.exit_code = spawn({program, "-b", "-o", log_name, deck}, folder, folder + "/console_" + log_name);
  return r;
}

int run_shell(const std::string& command, const std::string& folder, const std::string& log_path) {
  return spawn({"/bin/sh", "-c", command}, folder, log_path);
}

std::string ngspice_version() {
  // Run ngspice -v aside
  char dir[] = "/tmp/tla-ngspice-XXXXXX";
  if (!mkdtemp(dir)) throw RunError("cannot make a temporary folder");
  const std::string log = std::string(dir) + "/version.log";
  const int rc = spawn({ngspice_program(), "-v"}, dir, log);
  std::ifstream in(log);
  std::stringstream s;
  s << in.rdbuf();
  std::remove(log.c_str());
  rmdir(dir);

  // Read the version
  std::smatch m;
  const std::string text = s.str();
  if (rc != 0 || !std::regex_search(text, m, std::regex("ngspice-[0-9][0-9.]*")))
    throw RunError("ngspice -v did not name a version");
  return m.str();
}

}  // namespace tla::spice
