#include "spice/runner.h"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <thread>

#include "spice/measure.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;

// RUN FOLDER LOCK
// flock() belongs to the open file, so it also keeps out a second runner of the same process. The
// lock file stays behind, because removing it would let a third run lock a fresh file beside it.
Runner::Runner(std::string work_dir, std::string cache_dir, int jobs)
    : work_dir_(std::move(work_dir)), cache_dir_(std::move(cache_dir)), jobs_(jobs) {
    if (jobs_ <= 0) jobs_ = std::max(1u, std::thread::hardware_concurrency());
    fs::create_directories(work_dir_);
    std::string lock_path = (fs::path(work_dir_) / "run.lock").string();
    lock_fd_ = ::open(lock_path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (lock_fd_ < 0) throw RunError(lock_path + ": cannot open the run folder's lock");
    if (::flock(lock_fd_, LOCK_EX | LOCK_NB) != 0) {
        std::string holder;
        try {
            holder = read_text(lock_path);
        } catch (const std::exception&) {
        }
        while (!holder.empty() && holder.back() == '\n') holder.pop_back();
        ::close(lock_fd_);
        lock_fd_ = -1;
        throw RunError("run folder " + work_dir_ + " is in use by another run" +
                       (holder.empty() ? "" : " (" + holder + ")") +
                       "; wait for it to end, or give this run another work folder");
    }
    std::string holder = "process " + std::to_string(::getpid()) + "\n";
    if (::ftruncate(lock_fd_, 0) != 0 || ::write(lock_fd_, holder.data(), holder.size()) < 0) {
        ::close(lock_fd_);
        throw RunError(lock_path + ": cannot write the run folder's lock");
    }
}

Runner::~Runner() {
    if (lock_fd_ >= 0) ::close(lock_fd_);
}

std::string Runner::file_hash(const std::string& path) {
    for (const auto& entry : file_hashes_)
        if (entry.first == path) return entry.second;
    std::string hash = sha256_hex(read_text(path));
    file_hashes_.emplace_back(path, hash);
    return hash;
}

// The key holds the deck text with every include path replaced by the hash of that file's
// content, so a copy of the project in another folder is served from the same cache.
std::string Runner::cache_key(const Deck& deck) {
    std::string text = deck.text;
    for (const auto& include : deck.includes) {
        std::string hash = file_hash(include);
        size_t position = 0;
        while ((position = text.find(include, position)) != std::string::npos) {
            text.replace(position, include.size(), "sha256:" + hash);
            position += hash.size();
        }
    }
    return sha256_hex(text);
}

DeckResult Runner::run_one(const Deck& deck, int worker) {
    DeckResult result;
    result.name = deck.name;
    fs::path folder = fs::path(work_dir_) / ("worker" + std::to_string(worker));
    fs::create_directories(folder);
    fs::path deck_path = folder / "deck.sp";
    fs::path log_path = folder / "deck.log";
    {
        std::ofstream out(deck_path);
        out << deck.text;
    }
    fs::remove(log_path);
    result.run_folder = folder.string();

    pid_t child = fork();
    if (child < 0) {
        result.message = "cannot start ngspice";
        return result;
    }
    if (child == 0) {
        if (chdir(folder.c_str()) != 0) _exit(126);
        setenv("OMP_NUM_THREADS", "1", 1);
        // ngspice keeps a libgomp thread that spins between model evaluations even with one
        // thread; with every core busy it slowed each run four times, so it is told to sleep
        setenv("OMP_WAIT_POLICY", "passive", 1);
        FILE* log = std::freopen("deck.log", "w", stdout);
        if (!log) _exit(126);
        dup2(fileno(stdout), fileno(stderr));
        execlp("ngspice", "ngspice", "-b", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    waitpid(child, &status, 0);
    std::string log;
    try {
        log = read_text(log_path.string());
    } catch (const std::exception&) {
    }
    result.lines = tagged_lines(log);
    if (WIFEXITED(status) && WEXITSTATUS(status) == 0) {
        result.ran = true;
    } else if (WIFEXITED(status) && WEXITSTATUS(status) == 127) {
        result.message = "ngspice is not on PATH";
    } else {
        result.message = "ngspice failed (status " + std::to_string(status) + ")";
    }
    return result;
}

std::vector<DeckResult> Runner::run(const std::vector<Deck>& decks, const std::string& label) {
    std::vector<DeckResult> results(decks.size());
    std::vector<std::string> keys(decks.size());
    std::vector<size_t> to_run;

    // CACHE
    for (size_t i = 0; i < decks.size(); ++i) {
        keys[i] = cache_key(decks[i]);
        fs::path cached = fs::path(cache_dir_) / keys[i].substr(0, 2) / (keys[i] + ".txt");
        if (fs::exists(cached)) {
            results[i].name = decks[i].name;
            results[i].ran = true;
            results[i].cached = true;
            results[i].lines = tagged_lines(read_text(cached.string()));
            ++served_;
        } else {
            to_run.push_back(i);
        }
    }

    // POOL
    std::atomic<size_t> next{0};
    std::atomic<size_t> done{0};
    std::mutex print_mutex;
    auto worker = [&](int id) {
        while (true) {
            size_t slot = next++;
            if (slot >= to_run.size()) return;
            size_t index = to_run[slot];
            results[index] = run_one(decks[index], id);
            if (results[index].ran) {
                std::string text;
                for (const auto& line : results[index].lines) text += line + "\n";
                fs::path cached = fs::path(cache_dir_) / keys[index].substr(0, 2) / (keys[index] + ".txt");
                write_if_changed(cached.string(), text);
            } else {
                // a crashed run is kept under its own name before the worker reuses its folder
                keep(decks[index], results[index], results[index].run_folder + "/../failed/" + decks[index].name);
            }
            size_t finished = ++done;
            std::lock_guard<std::mutex> lock(print_mutex);
            if (finished == to_run.size() || finished % std::max<size_t>(1, to_run.size() / 4) == 0)
                std::cerr << "  " << label << ": " << finished << "/" << to_run.size() << " decks run, "
                          << (decks.size() - to_run.size()) << " from cache\n";
        }
    };
    std::vector<std::thread> threads;
    int count = std::min<int>(jobs_, static_cast<int>(to_run.size()));
    for (int id = 0; id < count; ++id) threads.emplace_back(worker, id);
    for (auto& thread : threads) thread.join();
    simulated_ += static_cast<int>(to_run.size());
    return results;
}

void Runner::keep(const Deck& deck, const DeckResult& result, const std::string& folder) const {
    fs::create_directories(folder);
    std::ofstream(fs::path(folder) / "deck.sp") << deck.text;
    fs::path log = fs::path(result.run_folder) / "deck.log";
    std::error_code ignored;
    if (!result.cached && fs::exists(log)) fs::copy_file(log, fs::path(folder) / "deck.log", fs::copy_options::overwrite_existing, ignored);
}

}  // namespace stackarc
